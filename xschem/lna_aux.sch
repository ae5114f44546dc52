v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Auxiliary at the cascode node} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -560 -440 0 0 {name=p1 lab=cn}
C {iopin.sym} -560 -410 0 0 {name=p2 lab=vb_aux}
C {iopin.sym} -560 -380 0 0 {name=p3 lab=GND}

C {sg13g2_pr/sg13_lv_nmos.sym} 20 -300 0 0 {name=M_aux l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -330 0 0 {name=l1 lab=cn}
C {lab_pin.sym} 0 -300 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 40 -270 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 40 -300 0 0 {name=l4 lab=GND}
T {16 fingers of 10 um, gm near 19 mS at 1.5 mA:} 80 -320 0 0 0.2 0.2 {}
T {the cancellation wants more, noise allows no more} 80 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=C_ac model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -330 0 0 {name=l5 lab=cn}
C {lab_pin.sym} -200 -270 0 0 {name=l6 lab=gate}
T {1.4 pF, 33 ohm at 3.5 GHz against} -180 -310 0 0 0.2 0.2 {}
T {1 kohm: the gate follows cn at RF} -180 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -200 -150 0 0 {name=R_g w=0.5e-6 l=1.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -180 0 0 {name=l7 lab=vb_aux}
C {lab_pin.sym} -200 -120 0 0 {name=l8 lab=gate}
T {1 kohm, 30 times 1/wC_ac, and 2 ns with C_ac at wake-up} -180 -160 0 0 0.2 0.2 {}
