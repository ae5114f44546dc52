v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80.0 60 -80.0 {}
L 4 -60 110.0 60 110.0 {}
L 4 -60 -80.0 -60 110.0 {}
L 4 60 -80.0 60 110.0 {}
B 5 -82.5 -47.5 -77.5 -42.5 {name=a dir=inout}
L 4 -80 -45.0 -60 -45.0 {}
T {a} -55 -50.0 0 0 0.15 0.15 {}
B 5 -82.5 -17.5 -77.5 -12.5 {name=b dir=inout}
L 4 -80 -15.0 -60 -15.0 {}
T {b} -55 -20.0 0 0 0.15 0.15 {}
B 5 -82.5 12.5 -77.5 17.5 {name=sw_gate dir=inout}
L 4 -80 15.0 -60 15.0 {}
T {sw_gate} -55 10.0 0 0 0.15 0.15 {}
B 5 -82.5 42.5 -77.5 47.5 {name=precharge dir=inout}
L 4 -80 45.0 -60 45.0 {}
T {precharge} -55 40.0 0 0 0.15 0.15 {}
B 5 -82.5 72.5 -77.5 77.5 {name=GND dir=inout}
L 4 -80 75.0 -60 75.0 {}
T {GND} -55 70.0 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -60 -95.0 0 0 0.2 0.2 {}
