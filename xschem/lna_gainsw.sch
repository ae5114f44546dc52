v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-gain feedback switch} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -560 -480 0 0 {name=p1 lab=a}
C {iopin.sym} -560 -450 0 0 {name=p2 lab=b}
C {iopin.sym} -560 -420 0 0 {name=p3 lab=sw_gate}
C {iopin.sym} -560 -390 0 0 {name=p4 lab=GND}
T {Wire a to coll and b to base. Fed back to rf_in or taken from rfout, the low-gain loop has mu under 1 near 1.2 GHz.} -400 -510 0 0 0.2 0.2 {}
T {Off, the switch still couples coll to base through about 7 fF, which takes up to 1.5 dB off high-gain S21 at 3.8 GHz.} -400 -490 0 0 0.2 0.2 {}
T {At enable the base step lifts the channel about 0.4 V through C_f2; the holds return it in about 150 ns.} -400 -470 0 0 0.2 0.2 {}

T {Feedback branch} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -360 -320 0 0 {name=C_f1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -360 -350 0 0 {name=l1 lab=a}
C {lab_pin.sym} -360 -290 0 0 {name=l2 lab=na}
T {0.73 pF; larger drops low-gain mu under 1 at ff_cold} -380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -40 -320 0 0 {name=R_f w=2e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -350 0 0 {name=l3 lab=na}
C {lab_pin.sym} -40 -290 0 0 {name=l4 lab=drain}
T {100 ohm; with Ron, about 140 ohm for the 12 dB step} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -320 0 0 {name=M_sw l=0.45u w=85u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -350 0 0 {name=l5 lab=drain}
C {lab_pin.sym} 280 -320 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 320 -290 0 0 {name=l7 lab=source}
C {lab_pin.sym} 320 -320 0 0 {name=l8 lab=GND}
T {Ron 38 ohm at ss_cold; wider costs high-gain S21} 280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -320 0 0 {name=C_f2 model=cap_cmim w=16.5e-6 l=16.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -350 0 0 {name=l9 lab=source}
C {lab_pin.sym} 640 -290 0 0 {name=l10 lab=b}
T {0.41 pF, sets the phase of the fed-back current} 620 -250 0 0 0.2 0.2 {}

T {Channel and gate holds} -400 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -360 -120 0 0 {name=R_hd w=0.5e-6 l=34e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -360 -150 0 0 {name=l11 lab=drain}
C {lab_pin.sym} -360 -90 0 0 {name=l12 lab=GND}
C {sg13g2_pr/rhigh.sym} -40 -120 0 0 {name=R_hs w=0.5e-6 l=34e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -150 0 0 {name=l13 lab=source}
C {lab_pin.sym} -40 -90 0 0 {name=l14 lab=GND}
T {100 kohm each, channel at 0 V} -380 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -120 0 0 {name=R_gs w=0.5e-6 l=34e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -150 0 0 {name=l15 lab=sw_gate}
C {lab_pin.sym} 300 -90 0 0 {name=l16 lab=gate}
T {100 kohm, gate follows the channel at RF} 280 -50 0 0 0.2 0.2 {}
