v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 200 60 200 {}
L 4 -60 -110 -60 200 {}
L 4 60 -110 60 200 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=rf_in dir=inout}
L 4 -80 -90 -60 -90 {}
T {rf_in} -55 -95 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=base dir=inout}
L 4 -80 -60 -60 -60 {}
T {base} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=emit dir=inout}
L 4 -80 -30 -60 -30 {}
T {emit} -55 -35 0 0 0.15 0.15 {}
B 5 77.5 -92.5 82.5 -87.5 {name=cn dir=inout}
L 4 60 -90 80 -90 {}
T {cn} 55 -95 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=coll dir=inout}
L 4 60 -60 80 -60 {}
T {coll} 55 -65 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vb_main dir=inout}
L 4 -80 0 -60 0 {}
T {vb_main} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vb_casc dir=inout}
L 4 -80 30 -60 30 {}
T {vb_casc} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=en_bleed dir=inout}
L 4 -80 60 -60 60 {}
T {en_bleed} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=mute dir=inout}
L 4 -80 90 -60 90 {}
T {mute} -55 85 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=GND dir=inout}
L 4 -80 120 -60 120 {}
T {GND} -55 115 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=gnd_cb dir=inout}
L 4 -80 150 -60 150 {}
T {gnd_cb} -55 145 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=gnd_sn dir=inout}
L 4 -80 180 -60 180 {}
T {gnd_sn} -55 175 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -60 -125 0 0 0.2 0.2 {}
