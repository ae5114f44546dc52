v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output tap} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -560 -440 0 0 {name=p1 lab=coll}
C {iopin.sym} -560 -410 0 0 {name=p2 lab=rfout}
C {iopin.sym} -560 -380 0 0 {name=p3 lab=GND}
T {C1 and C2 are four 14.4 um units each, so their ratio holds over process.} -400 -470 0 0 0.2 0.2 {}
T {Equal halves give about 220 ohm at coll and a loaded Q near 3 with Lc 2.05 nH.} -400 -450 0 0 0.2 0.2 {}

T {C1, series} -400 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -360 -300 0 0 {name=C1a model=cap_cmim w=14.4e-6 l=14.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -360 -330 0 0 {name=l1 lab=coll}
C {lab_pin.sym} -360 -270 0 0 {name=l2 lab=rfout}
C {sg13g2_pr/cap_cmim.sym} -260 -300 0 0 {name=C1b model=cap_cmim w=14.4e-6 l=14.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -260 -330 0 0 {name=l3 lab=coll}
C {lab_pin.sym} -260 -270 0 0 {name=l4 lab=rfout}
C {sg13g2_pr/cap_cmim.sym} -160 -300 0 0 {name=C1c model=cap_cmim w=14.4e-6 l=14.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -160 -330 0 0 {name=l5 lab=coll}
C {lab_pin.sym} -160 -270 0 0 {name=l6 lab=rfout}
C {sg13g2_pr/cap_cmim.sym} -60 -300 0 0 {name=C1d model=cap_cmim w=14.4e-6 l=14.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 -330 0 0 {name=l7 lab=coll}
C {lab_pin.sym} -60 -270 0 0 {name=l8 lab=rfout}

T {C2, shunt} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -360 -120 0 0 {name=C2a model=cap_cmim w=14.4e-6 l=14.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -360 -150 0 0 {name=l9 lab=rfout}
C {lab_pin.sym} -360 -90 0 0 {name=l10 lab=GND}
C {sg13g2_pr/cap_cmim.sym} -260 -120 0 0 {name=C2b model=cap_cmim w=14.4e-6 l=14.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -260 -150 0 0 {name=l11 lab=rfout}
C {lab_pin.sym} -260 -90 0 0 {name=l12 lab=GND}
C {sg13g2_pr/cap_cmim.sym} -160 -120 0 0 {name=C2c model=cap_cmim w=14.4e-6 l=14.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -160 -150 0 0 {name=l13 lab=rfout}
C {lab_pin.sym} -160 -90 0 0 {name=l14 lab=GND}
C {sg13g2_pr/cap_cmim.sym} -60 -120 0 0 {name=C2d model=cap_cmim w=14.4e-6 l=14.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 -150 0 0 {name=l15 lab=rfout}
C {lab_pin.sym} -60 -90 0 0 {name=l16 lab=GND}
