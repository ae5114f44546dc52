v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Main cascode} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -560 -440 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -560 -410 0 0 {name=p2 lab=base}
C {iopin.sym} -560 -380 0 0 {name=p3 lab=emit}
C {iopin.sym} -560 -350 0 0 {name=p4 lab=cn}
C {iopin.sym} -560 -320 0 0 {name=p5 lab=coll}
C {iopin.sym} -560 -290 0 0 {name=p6 lab=vb_main}
C {iopin.sym} -560 -260 0 0 {name=p7 lab=vb_casc}
C {iopin.sym} -560 -230 0 0 {name=p8 lab=en_bleed}
C {iopin.sym} -560 -200 0 0 {name=p9 lab=mute}
C {iopin.sym} -560 -170 0 0 {name=p10 lab=GND}
C {iopin.sym} -560 -140 0 0 {name=p11 lab=gnd_cb}
C {iopin.sym} -560 -110 0 0 {name=p12 lab=gnd_sn}

T {Input coupling} -400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -360 -340 0 0 {name=C_in model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -360 -370 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} -360 -310 0 0 {name=l2 lab=base}
T {0.9 pF, series-resonates Lg with C_be} -340 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -360 -200 0 0 {name=C_be model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -360 -230 0 0 {name=l3 lab=base}
C {lab_pin.sym} -360 -170 0 0 {name=l4 lab=emit}
T {0.75 pF: fT,eff and Le 0.36 nH set Re(Zin),} -340 -210 0 0 0.2 0.2 {}
T {chosen with the low-gain branches} -340 -190 0 0 0.2 0.2 {}

T {Base feed} -400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -360 -40 0 0 {name=R_b w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -360 -70 0 0 {name=l5 lab=vb_main}
C {lab_pin.sym} -360 -10 0 0 {name=l6 lab=base}
T {1 kohm: low at 20 MHz for IM3,} -340 -50 0 0 0.2 0.2 {}
T {RC under 3 ns for wake-up} -340 -30 0 0 0.2 0.2 {}

T {Input device} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 40 -400 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 60 -430 0 0 {name=l7 lab=cn}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=base}
C {lab_pin.sym} 60 -370 0 0 {name=l9 lab=emit}
C {lab_pin.sym} 60 -400 0 0 {name=l10 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -430 0 0 {name=l11 lab=cn}
C {lab_pin.sym} 180 -400 0 0 {name=l12 lab=base}
C {lab_pin.sym} 220 -370 0 0 {name=l13 lab=emit}
C {lab_pin.sym} 220 -400 0 0 {name=l14 lab=GND}
T {20 emitters at 5.7 mA: rb + re near 8 ohm} 0 -340 0 0 0.2 0.2 {}

T {Cascode} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 40 -200 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 60 -230 0 0 {name=l15 lab=coll}
C {lab_pin.sym} 20 -200 0 0 {name=l16 lab=casc_base}
C {lab_pin.sym} 60 -170 0 0 {name=l17 lab=cn}
C {lab_pin.sym} 60 -200 0 0 {name=l18 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -230 0 0 {name=l19 lab=coll}
C {lab_pin.sym} 180 -200 0 0 {name=l20 lab=casc_base}
C {lab_pin.sym} 220 -170 0 0 {name=l21 lab=cn}
C {lab_pin.sym} 220 -200 0 0 {name=l22 lab=GND}
T {20 emitters keep Vbe2 low, so Vce1 stays} 0 -140 0 0 0.2 0.2 {}
T {above 0.4 V at 1.35 V and -40 C} 0 -120 0 0 0.2 0.2 {}

T {cn bleed} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 40 20 0 0 {name=R_bl w=0.5e-6 l=34e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -10 0 0 {name=l23 lab=cn}
C {lab_pin.sym} 40 50 0 0 {name=l24 lab=bleed}
T {100 kohm holds cn under 1.1 V} 60 10 0 0 0.2 0.2 {}
T {while Q1 is off and EN is high} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 110 0 0 {name=M_bl l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 80 0 0 {name=l25 lab=bleed}
C {lab_pin.sym} 0 110 0 0 {name=l26 lab=en_bleed}
C {lab_pin.sym} 40 140 0 0 {name=l27 lab=GND}
C {lab_pin.sym} 40 110 0 0 {name=l28 lab=GND}

T {Cascode base RF ground} 400 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 440 -400 0 0 {name=C_cb model=cap_cmim w=46e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -430 0 0 {name=l29 lab=casc_base}
C {lab_pin.sym} 440 -370 0 0 {name=l30 lab=gnd_cb}
T {4.8 pF, 9 ohm at 3.5 GHz. A capacitive base shows} 460 -410 0 0 0.2 0.2 {}
T {at cn as about 1/(2 pi fT C), which steals signal} 460 -390 0 0 0.2 0.2 {}
T {from Q2 into cn's capacitance: 1.45 pF cost 0.4 dB} 460 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 -260 0 0 {name=R_feed w=2e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -290 0 0 {name=l31 lab=vb_casc}
C {lab_pin.sym} 440 -230 0 0 {name=l32 lab=casc_base}
T {Shortest rppd, about 100 ohm with its heads:} 460 -270 0 0 0.2 0.2 {}
T {keeps the vb_casc route's inductance off Q2's bases} 460 -250 0 0 0.2 0.2 {}

T {Input mute} 400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -60 0 0 {name=M_mute l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -90 0 0 {name=l33 lab=rf_in}
C {lab_pin.sym} 400 -60 0 0 {name=l34 lab=mute}
C {lab_pin.sym} 440 -30 0 0 {name=l35 lab=GND}
C {lab_pin.sym} 440 -60 0 0 {name=l36 lab=GND}
T {8 fingers of 10 um: +10 dBm at RFIN leaves Q1 under 0.65 V} 460 -70 0 0 0.2 0.2 {}
T {either way; off, 40 fF costs 0.2 dB of NF at ss_hot} 460 -50 0 0 0.2 0.2 {}

T {Cascode base snubbers} 800 -520 0 0 0.3 0.3 {}
T {C_cb and its ground loop ring with Q2 near 90 GHz. Each side of the lead an rsil and a MIM} 800 -490 0 0 0.2 0.2 {}
T {damp it from a ground of their own, which the macro ties next to them.} 800 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 -400 0 0 {name=R_sn_left w=2e-6 l=1.6e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -430 0 0 {name=l37 lab=casc_base}
C {lab_pin.sym} 840 -370 0 0 {name=l38 lab=snub_left}
C {sg13g2_pr/cap_cmim.sym} 840 -300 0 0 {name=C_sn_left model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -330 0 0 {name=l39 lab=gnd_sn}
C {lab_pin.sym} 840 -270 0 0 {name=l40 lab=snub_left}
C {sg13g2_pr/rsil.sym} 1040 -400 0 0 {name=R_sn_right w=2e-6 l=1.6e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -430 0 0 {name=l41 lab=casc_base}
C {lab_pin.sym} 1040 -370 0 0 {name=l42 lab=snub_right}
C {sg13g2_pr/cap_cmim.sym} 1040 -300 0 0 {name=C_sn_right model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -330 0 0 {name=l43 lab=gnd_sn}
C {lab_pin.sym} 1040 -270 0 0 {name=l44 lab=snub_right}
T {10 ohm and 0.3 pF each, 5 ohm and 0.6 pF together:} 800 -220 0 0 0.2 0.2 {}
T {150 ohm at 3.5 GHz, so no cost in band} 800 -200 0 0 0.2 0.2 {}
