v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-gain switch} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -560 -480 0 0 {name=p1 lab=a}
C {iopin.sym} -560 -450 0 0 {name=p2 lab=b}
C {iopin.sym} -560 -420 0 0 {name=p3 lab=sw_gate}
C {iopin.sym} -560 -390 0 0 {name=p5 lab=precharge}
C {iopin.sym} -560 -360 0 0 {name=p4 lab=GND}
T {Wire a to coll and b to base. Low gain takes about half its step from the load branch, which} -400 -510 0 0 0.2 0.2 {}
T {costs no input match, and the rest from the feedback branch, which keeps S11 in both modes.} -400 -490 0 0 0.2 0.2 {}
T {Off, the two switches still hang about 0.1 pF of junction on coll, tuned out by Lc.} -400 -470 0 0 0.2 0.2 {}

T {Feedback branch} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -360 -320 0 0 {name=C_f1 model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -360 -350 0 0 {name=l1 lab=a}
C {lab_pin.sym} -360 -290 0 0 {name=l2 lab=na}
T {0.58 pF} -380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -40 -320 0 0 {name=R_f w=2e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -350 0 0 {name=l3 lab=na}
C {lab_pin.sym} -40 -290 0 0 {name=l4 lab=drain}
T {Shortest rppd, about 100 ohm with its heads} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -320 0 0 {name=M_sw l=0.45u w=112u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -350 0 0 {name=l5 lab=drain}
C {lab_pin.sym} 280 -320 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 320 -290 0 0 {name=l7 lab=source}
C {lab_pin.sym} 320 -320 0 0 {name=l8 lab=GND}
T {112 um: Ron under a third of the branch at ss_cold} 280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -320 0 0 {name=C_f2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -350 0 0 {name=l9 lab=source}
C {lab_pin.sym} 640 -290 0 0 {name=l10 lab=b}
T {1.0 pF, sets the phase of the fed-back current} 620 -250 0 0 0.2 0.2 {}

T {Load branch} 1000 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -320 0 0 {name=C_t model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -350 0 0 {name=l17 lab=a}
C {lab_pin.sym} 1040 -290 0 0 {name=l18 lab=nt}
T {1.35 pF, centres the step over the corners} 1020 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 -320 0 0 {name=R_t w=2e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -350 0 0 {name=l19 lab=nt}
C {lab_pin.sym} 1360 -290 0 0 {name=l20 lab=load_drain}
T {About 100 ohm on the tank} 1340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -320 0 0 {name=M_t l=0.45u w=108u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -350 0 0 {name=l21 lab=load_drain}
C {lab_pin.sym} 1680 -320 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 1720 -290 0 0 {name=l23 lab=GND}
C {lab_pin.sym} 1720 -320 0 0 {name=l24 lab=GND}
T {Source on GND, so its channel sits at 0 V} 1680 -250 0 0 0.2 0.2 {}

T {Channel and gate holds} -400 -220 0 0 0.3 0.3 {}
T {Large against the branch impedance at 3.5 GHz. At enable the base step lifts the channel through C_f2,} -400 -200 0 0 0.2 0.2 {}
T {so the precharge pulse holds both channel ends at 0 V while C_f2 charges from vb_main.} -400 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -360 -120 0 0 {name=R_hd w=0.5e-6 l=3.4e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -360 -150 0 0 {name=l11 lab=drain}
C {lab_pin.sym} -360 -90 0 0 {name=l12 lab=GND}
C {sg13g2_pr/rhigh.sym} -40 -120 0 0 {name=R_hs w=0.5e-6 l=3.4e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -150 0 0 {name=l13 lab=source}
C {lab_pin.sym} -40 -90 0 0 {name=l14 lab=GND}
C {sg13g2_pr/rhigh.sym} 1360 -120 0 0 {name=R_ht w=0.5e-6 l=3.4e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -150 0 0 {name=l25 lab=load_drain}
C {lab_pin.sym} 1360 -90 0 0 {name=l26 lab=GND}
T {10 kohm each} -380 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -120 0 0 {name=R_gs w=0.5e-6 l=6.8e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -150 0 0 {name=l15 lab=sw_gate}
C {lab_pin.sym} 300 -90 0 0 {name=l16 lab=gate}
T {20 kohm, gate follows the channels at RF} 280 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -120 0 0 {name=M_pd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -150 0 0 {name=l27 lab=drain}
C {lab_pin.sym} 620 -120 0 0 {name=l28 lab=precharge}
C {lab_pin.sym} 660 -90 0 0 {name=l29 lab=GND}
C {lab_pin.sym} 660 -120 0 0 {name=l30 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -120 0 0 {name=M_ps l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -150 0 0 {name=l31 lab=source}
C {lab_pin.sym} 940 -120 0 0 {name=l32 lab=precharge}
C {lab_pin.sym} 980 -90 0 0 {name=l33 lab=GND}
C {lab_pin.sym} 980 -120 0 0 {name=l34 lab=GND}
T {Minimum switches, a pair as for the holds} 620 -50 0 0 0.2 0.2 {}
