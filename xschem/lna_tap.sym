v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -65 60 -65 {}
L 4 -60 65 60 65 {}
L 4 -60 -65 -60 65 {}
L 4 60 -65 60 65 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=coll dir=inout}
L 4 -80 -30 -60 -30 {}
T {coll} -55 -35 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=rfout dir=inout}
L 4 60 -30 80 -30 {}
T {rfout} 55 -35 0 1 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=GND dir=inout}
L 4 -80 30 -60 30 {}
T {GND} -55 25 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
