v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -95.0 80 -95.0 {}
L 4 -80 155.0 80 155.0 {}
L 4 -80 -95.0 -80 155.0 {}
L 4 80 -95.0 80 155.0 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VCC dir=inout}
L 4 -100 -60.0 -80 -60.0 {}
T {VCC} -75 -65.0 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=GND dir=inout}
L 4 -100 -30.0 -80 -30.0 {}
T {GND} -75 -35.0 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=inout}
L 4 -100 0.0 -80 0.0 {}
T {IREF} -75 -5.0 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=EN dir=inout}
L 4 -100 30.0 -80 30.0 {}
T {EN} -75 25.0 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=LG dir=inout}
L 4 -100 60.0 -80 60.0 {}
T {LG} -75 55.0 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vb_main dir=inout}
L 4 80 -60.0 100 -60.0 {}
T {vb_main} 75 -65.0 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vb_casc dir=inout}
L 4 80 -30.0 100 -30.0 {}
T {vb_casc} 75 -35.0 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vb_aux dir=inout}
L 4 80 0.0 100 0.0 {}
T {vb_aux} 75 -5.0 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=sw_gate dir=inout}
L 4 80 30.0 100 30.0 {}
T {sw_gate} 75 25.0 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=en_bleed dir=inout}
L 4 80 60.0 100 60.0 {}
T {en_bleed} 75 55.0 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=precharge dir=inout}
L 4 80 90.0 100 90.0 {}
T {precharge} 75 85.0 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=mute dir=inout}
L 4 80 120.0 100 120.0 {}
T {mute} 75 115.0 0 1 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -80 -110.0 0 0 0.2 0.2 {}
