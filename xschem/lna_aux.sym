v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -65.0 60 -65.0 {}
L 4 -60 65.0 60 65.0 {}
L 4 -60 -65.0 -60 65.0 {}
L 4 60 -65.0 60 65.0 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=cn dir=inout}
L 4 -80 -30.0 -60 -30.0 {}
T {cn} -55 -35.0 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vb_aux dir=inout}
L 4 -80 0.0 -60 0.0 {}
T {vb_aux} -55 -5.0 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=GND dir=inout}
L 4 -80 30.0 -60 30.0 {}
T {GND} -55 25.0 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -60 -80.0 0 0 0.2 0.2 {}
