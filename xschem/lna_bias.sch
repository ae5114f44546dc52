v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gated bias generator} -1400 -1400 0 0 0.4 0.4 {}
C {iopin.sym} -1560 -1320 0 0 {name=p1 lab=VCC}
C {iopin.sym} -1560 -1290 0 0 {name=p2 lab=GND}
C {iopin.sym} -1560 -1260 0 0 {name=p3 lab=IREF}
C {iopin.sym} -1560 -1230 0 0 {name=p4 lab=EN}
C {iopin.sym} -1560 -1200 0 0 {name=p5 lab=LG}
C {iopin.sym} -1560 -1170 0 0 {name=p6 lab=vb_main}
C {iopin.sym} -1560 -1140 0 0 {name=p7 lab=vb_casc}
C {iopin.sym} -1560 -1110 0 0 {name=p8 lab=vb_aux}
C {iopin.sym} -1560 -1080 0 0 {name=p9 lab=sw_gate}
C {iopin.sym} -1560 -1050 0 0 {name=p10 lab=en_bleed}
C {iopin.sym} -1560 -1020 0 0 {name=p11 lab=precharge}
C {iopin.sym} -1560 -990 0 0 {name=p12 lab=mute}

T {Input buffers} -1400 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1340 -1000 0 0 {name=M_en_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -1030 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} -1360 -1000 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -1320 -970 0 0 {name=l3 lab=enable_bar}
C {lab_pin.sym} -1320 -1000 0 0 {name=l4 lab=VCC}
T {Equal 2 um pair trips at 0.65 to} -1170 -1030 0 0 0.2 0.2 {}
T {0.72 V, clear of 1.08 V logic high} -1170 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 -1000 0 0 {name=M_en_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -1030 0 0 {name=l5 lab=enable_bar}
C {lab_pin.sym} -780 -1000 0 0 {name=l6 lab=EN}
C {lab_pin.sym} -740 -970 0 0 {name=l7 lab=GND}
C {lab_pin.sym} -740 -1000 0 0 {name=l8 lab=GND}
T {2 um, see M_en_p} -590 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1340 -860 0 0 {name=M_enbuf_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -890 0 0 {name=l9 lab=VCC}
C {lab_pin.sym} -1360 -860 0 0 {name=l10 lab=enable_bar}
C {lab_pin.sym} -1320 -830 0 0 {name=l11 lab=enable}
C {lab_pin.sym} -1320 -860 0 0 {name=l12 lab=VCC}
T {4 um: drives M_mirror_en and} -1170 -890 0 0 0.2 0.2 {}
T {the clamp NOR} -1170 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 -860 0 0 {name=M_enbuf_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -890 0 0 {name=l13 lab=enable}
C {lab_pin.sym} -780 -860 0 0 {name=l14 lab=enable_bar}
C {lab_pin.sym} -740 -830 0 0 {name=l15 lab=GND}
C {lab_pin.sym} -740 -860 0 0 {name=l16 lab=GND}
T {2 um, light load} -590 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1340 -720 0 0 {name=M_lg_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -750 0 0 {name=l17 lab=lg_supply}
C {lab_pin.sym} -1360 -720 0 0 {name=l18 lab=LG}
C {lab_pin.sym} -1320 -690 0 0 {name=l19 lab=high_gain}
C {lab_pin.sym} -1320 -720 0 0 {name=l20 lab=VCC}
T {Same trip point as EN} -1170 -750 0 0 0.2 0.2 {}
T {Fed from lg_supply, so LG held high through an off slot draws nothing} -1170 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 -720 0 0 {name=M_lg_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -750 0 0 {name=l21 lab=high_gain}
C {lab_pin.sym} -780 -720 0 0 {name=l22 lab=LG}
C {lab_pin.sym} -740 -690 0 0 {name=l23 lab=GND}
C {lab_pin.sym} -740 -720 0 0 {name=l24 lab=GND}
T {2 um, see M_lg_p} -590 -750 0 0 0.2 0.2 {}

T {Switch gate, EN and LG} -1400 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1340 -440 0 0 {name=M_sw_p1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -470 0 0 {name=l25 lab=VCC}
C {lab_pin.sym} -1360 -440 0 0 {name=l26 lab=enable_bar}
C {lab_pin.sym} -1320 -410 0 0 {name=l27 lab=sw_stack}
C {lab_pin.sym} -1320 -440 0 0 {name=l28 lab=VCC}
T {4 um series pair: sw_gate only} -1170 -470 0 0 0.2 0.2 {}
T {feeds R_gs in the gain switch} -1170 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 -440 0 0 {name=M_sw_p2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -740 -470 0 0 {name=l29 lab=sw_stack}
C {lab_pin.sym} -780 -440 0 0 {name=l30 lab=high_gain}
C {lab_pin.sym} -740 -410 0 0 {name=l31 lab=sw_gate}
C {lab_pin.sym} -740 -440 0 0 {name=l32 lab=VCC}
T {4 um, see M_sw_p1} -590 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1340 -300 0 0 {name=M_sw_n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1320 -330 0 0 {name=l33 lab=sw_gate}
C {lab_pin.sym} -1360 -300 0 0 {name=l34 lab=enable_bar}
C {lab_pin.sym} -1320 -270 0 0 {name=l35 lab=GND}
C {lab_pin.sym} -1320 -300 0 0 {name=l36 lab=GND}
T {Minimum pull-down} -1170 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 -300 0 0 {name=M_sw_n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -330 0 0 {name=l37 lab=sw_gate}
C {lab_pin.sym} -780 -300 0 0 {name=l38 lab=high_gain}
C {lab_pin.sym} -740 -270 0 0 {name=l39 lab=GND}
C {lab_pin.sym} -740 -300 0 0 {name=l40 lab=GND}
T {Minimum pull-down} -590 -330 0 0 0.2 0.2 {}

T {Reference and mirrors} -150 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -90 -1000 0 0 {name=M_ref l=2u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -70 -1030 0 0 {name=l41 lab=IREF}
C {lab_pin.sym} -110 -1000 0 0 {name=l42 lab=IREF}
C {lab_pin.sym} -70 -970 0 0 {name=l43 lab=GND}
C {lab_pin.sym} -70 -1000 0 0 {name=l44 lab=GND}
T {Sinks IREF at all times;} 80 -1030 0 0 0.2 0.2 {}
T {W/L 40 for 0.74 V at 50 uA} 80 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 490 -1000 0 0 {name=M_mirror l=2u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 510 -1030 0 0 {name=l45 lab=mirror_drain}
C {lab_pin.sym} 470 -1000 0 0 {name=l46 lab=IREF}
C {lab_pin.sym} 510 -970 0 0 {name=l47 lab=GND}
C {lab_pin.sym} 510 -1000 0 0 {name=l48 lab=GND}
T {Copy of M_ref; L 2 um keeps it} 660 -1030 0 0 0.2 0.2 {}
T {within 4 % at 1.35 V -40 C} 660 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -90 -860 0 0 {name=M_mirror_en l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -70 -890 0 0 {name=l49 lab=pmos_gate}
C {lab_pin.sym} -110 -860 0 0 {name=l50 lab=enable}
C {lab_pin.sym} -70 -830 0 0 {name=l51 lab=mirror_drain}
C {lab_pin.sym} -70 -860 0 0 {name=l52 lab=GND}
T {40 um: 45 mV drop at 1.35 V} 80 -890 0 0 0.2 0.2 {}
T {-40 C leaves M_mirror saturated} 80 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 490 -860 0 0 {name=M_poff l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 510 -890 0 0 {name=l53 lab=VCC}
C {lab_pin.sym} 470 -860 0 0 {name=l54 lab=enable}
C {lab_pin.sym} 510 -830 0 0 {name=l55 lab=pmos_gate}
C {lab_pin.sym} 510 -860 0 0 {name=l56 lab=VCC}
T {Holds the PMOS gates} 660 -890 0 0 0.2 0.2 {}
T {at VCC when disabled} 660 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -90 -720 0 0 {name=M_pdiode l=0.5u w=5u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -70 -750 0 0 {name=l57 lab=VCC}
C {lab_pin.sym} -110 -720 0 0 {name=l58 lab=pmos_gate}
C {lab_pin.sym} -70 -690 0 0 {name=l59 lab=pmos_gate}
C {lab_pin.sym} -70 -720 0 0 {name=l60 lab=VCC}
T {10 units of 5/0.5 um: Vsg 0.88 V} 80 -750 0 0 0.2 0.2 {}
T {at 1.35 V -40 C; short L keeps} 80 -730 0 0 0.2 0.2 {}
T {the gate fast on wake-up} 80 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 490 -720 0 0 {name=M_pmain l=0.5u w=5u ng=1 m=66 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 510 -750 0 0 {name=l61 lab=VCC}
C {lab_pin.sym} 470 -720 0 0 {name=l62 lab=pmos_gate}
C {lab_pin.sym} 510 -690 0 0 {name=l63 lab=vb_main}
C {lab_pin.sym} 510 -720 0 0 {name=l64 lab=VCC}
T {66 units: 0.33 mA, so Q1} 660 -750 0 0 0.2 0.2 {}
T {runs at 5.7 mA at tt} 660 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -90 -580 0 0 {name=M_paux l=0.5u w=5u ng=1 m=17 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -70 -610 0 0 {name=l65 lab=VCC}
C {lab_pin.sym} -110 -580 0 0 {name=l66 lab=pmos_gate}
C {lab_pin.sym} -70 -550 0 0 {name=l67 lab=vb_aux}
C {lab_pin.sym} -70 -580 0 0 {name=l68 lab=VCC}
T {17 units: 85 uA, M_aux at} 80 -610 0 0 0.2 0.2 {}
T {1.55 mA at tt} 80 -590 0 0 0.2 0.2 {}
T {Each group is one instance with m units, at half the transient time of 93 separate units. The kit} -150 -520 0 0 0.2 0.2 {}
T {scales Vt and mobility mismatch with 1/sqrt(m), but draws its 3 nm width and length terms once per} -150 -500 0 0 0.2 0.2 {}
T {instance, so the samples overstate the aux-to-main ratio error (0.85 % against 0.16 %).} -150 -480 0 0 0.2 0.2 {}

T {Main replica} 1100 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1160 -1000 0 0 {name=Q_rep model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 -1030 0 0 {name=l69 lab=vb_main}
C {lab_pin.sym} 1140 -1000 0 0 {name=l70 lab=replica_base}
C {lab_pin.sym} 1180 -970 0 0 {name=l71 lab=GND}
C {lab_pin.sym} 1180 -1000 0 0 {name=l72 lab=GND}
T {One emitter against} 1330 -1030 0 0 0.2 0.2 {}
T {the 20 of Q1} 1330 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 -1000 0 0 {name=R_rep w=1e-6 l=18.3e-6 model=rppd body=GND spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1740 -1030 0 0 {name=l73 lab=vb_main}
C {lab_pin.sym} 1740 -970 0 0 {name=l74 lab=replica_base}
T {20 x R_b: 77 um of w=1u in four} 1910 -1030 0 0 0.2 0.2 {}
T {legs, same base drop as Q1} 1910 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 -860 0 0 {name=C_main model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -890 0 0 {name=l75 lab=vb_main}
C {lab_pin.sym} 1160 -830 0 0 {name=l76 lab=GND}
T {2.4 pF decoupling} 1330 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -860 0 0 {name=M_main_off l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -890 0 0 {name=l77 lab=vb_main}
C {lab_pin.sym} 1720 -860 0 0 {name=l78 lab=enable_bar}
C {lab_pin.sym} 1760 -830 0 0 {name=l79 lab=GND}
C {lab_pin.sym} 1760 -860 0 0 {name=l80 lab=GND}
T {Pulls vb_main to GND} 1910 -890 0 0 0.2 0.2 {}
T {when disabled} 1910 -870 0 0 0.2 0.2 {}

T {Aux replica} 1100 -680 0 0 0.3 0.3 {}
T {85 uA: M_aux runs at Vds = cn, 0.66 V at tt, against 0.49 V} 1100 -640 0 0 0.2 0.2 {}
T {in the replica, so it draws 18 times the replica, not 16.} 1100 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -540 0 0 {name=M_aux_rep l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -570 0 0 {name=l81 lab=vb_aux}
C {lab_pin.sym} 1140 -540 0 0 {name=l82 lab=vb_aux}
C {lab_pin.sym} 1180 -510 0 0 {name=l83 lab=GND}
C {lab_pin.sym} 1180 -540 0 0 {name=l84 lab=GND}
T {One 10 um finger of M_aux,} 1330 -570 0 0 0.2 0.2 {}
T {same orientation} 1330 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 -540 0 0 {name=C_aux model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -570 0 0 {name=l85 lab=vb_aux}
C {lab_pin.sym} 1740 -510 0 0 {name=l86 lab=GND}
T {2 pF decoupling} 1910 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -400 0 0 {name=M_aux_off l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -430 0 0 {name=l87 lab=vb_aux}
C {lab_pin.sym} 1140 -400 0 0 {name=l88 lab=enable_bar}
C {lab_pin.sym} 1180 -370 0 0 {name=l89 lab=GND}
C {lab_pin.sym} 1180 -400 0 0 {name=l90 lab=GND}
T {Pulls vb_aux to GND} 1330 -430 0 0 0.2 0.2 {}
T {when disabled} 1330 -410 0 0 0.2 0.2 {}

T {Cascode base} 2350 -1100 0 0 0.3 0.3 {}
T {Disabled, the divider holds Q2's base at 0.65 VCC,} 2350 -1060 0 0 0.2 0.2 {}
T {so neither Q1 nor Q2 sees more than 1.2 V.} 2350 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2410 -960 0 0 {name=M_casc l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2430 -990 0 0 {name=l91 lab=VCC}
C {lab_pin.sym} 2390 -960 0 0 {name=l92 lab=enable_bar}
C {lab_pin.sym} 2430 -930 0 0 {name=l93 lab=casc_switch}
C {lab_pin.sym} 2430 -960 0 0 {name=l94 lab=VCC}
T {40 um: under 10 mV drop} 2580 -990 0 0 0.2 0.2 {}
T {with Q2's base current} 2580 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2990 -960 0 0 {name=R_casc w=2e-6 l=3.4e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2990 -990 0 0 {name=l95 lab=casc_switch}
C {lab_pin.sym} 2990 -930 0 0 {name=l96 lab=vb_casc}
T {470 ohm: 70 MHz corner} 3160 -990 0 0 0.2 0.2 {}
T {with C_casc} 3160 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2410 -820 0 0 {name=C_casc model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2410 -850 0 0 {name=l97 lab=vb_casc}
C {lab_pin.sym} 2410 -790 0 0 {name=l98 lab=GND}
T {C_casc 0.25 pF and C_cb 4.8 pF in lna_main to GND,} 2580 -870 0 0 0.2 0.2 {}
T {two 4.7 pF to VCC, in the} 2580 -850 0 0 0.2 0.2 {}
T {divider's ratio: vb_casc follows a VCC ramp} 2580 -830 0 0 0.2 0.2 {}
T {at once instead of in 2.8 us} 2580 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2410 -560 0 0 {name=C_casc_top[1:0] model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2410 -590 0 0 {name=l191 lab=VCC}
C {lab_pin.sym} 2410 -530 0 0 {name=l192 lab=vb_casc}
C {sg13g2_pr/rhigh.sym} 2990 -820 0 0 {name=R_div_top w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=6 m=1}
C {lab_pin.sym} 2990 -850 0 0 {name=l99 lab=VCC}
C {lab_pin.sym} 2990 -790 0 0 {name=l100 lab=vb_casc}
T {1.15 Mohm, 7 legs} 3160 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2410 -680 0 0 {name=R_div_bot w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=12 m=1}
C {lab_pin.sym} 2410 -710 0 0 {name=l101 lab=vb_casc}
C {lab_pin.sym} 2410 -650 0 0 {name=l102 lab=GND}
T {2.1 Mohm, 13 legs: 0.65 VCC,} 2580 -710 0 0 0.2 0.2 {}
T {0.8 uA at 1.65 V 85 C} 2580 -690 0 0 0.2 0.2 {}

T {Turn-off clamp} 2350 -500 0 0 0.3 0.3 {}
T {After EN falls, Q1 and M_aux stop within ns, but the divider alone} 2350 -460 0 0 0.2 0.2 {}
T {would leave vb_casc near VCC for microseconds and Q2 would lift cn} 2350 -440 0 0 0.2 0.2 {}
T {above 1.2 V. The clamp pulls vb_casc down for the hold time while} 2350 -420 0 0 0.2 0.2 {}
T {en_bleed stays high. It sits above 0.65 VCC so that the bleed does} 2350 -400 0 0 0.2 0.2 {}
T {not drag cn so low at -40 C that Q2 needs microseconds to lift it back.} 2350 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2410 -300 0 0 {name=M_clamp_top l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2430 -330 0 0 {name=l103 lab=VCC}
C {lab_pin.sym} 2390 -300 0 0 {name=l104 lab=clamp_bar}
C {lab_pin.sym} 2430 -270 0 0 {name=l105 lab=clamp_top}
C {lab_pin.sym} 2430 -300 0 0 {name=l106 lab=VCC}
T {20 um, 0.4 to 0.9 kohm on:} 2580 -330 0 0 0.2 0.2 {}
T {counted in the top leg} 2580 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2990 -300 0 0 {name=R_clamp_top w=0.5e-6 l=4.4e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2990 -330 0 0 {name=l107 lab=clamp_top}
C {lab_pin.sym} 2990 -270 0 0 {name=l108 lab=vb_casc}
T {2.4 kohm} 3160 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2410 -160 0 0 {name=R_clamp_bot w=0.5e-6 l=14e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2410 -190 0 0 {name=l109 lab=vb_casc}
C {lab_pin.sym} 2410 -130 0 0 {name=l110 lab=clamp_bottom}
T {7.2 kohm: 0.71 to 0.72 VCC,} 2580 -190 0 0 0.2 0.2 {}
T {12 ns with C_casc} 2580 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2990 -160 0 0 {name=M_clamp_bot l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3010 -190 0 0 {name=l111 lab=clamp_bottom}
C {lab_pin.sym} 2970 -160 0 0 {name=l112 lab=clamp}
C {lab_pin.sym} 3010 -130 0 0 {name=l113 lab=GND}
C {lab_pin.sym} 3010 -160 0 0 {name=l114 lab=GND}
T {10 um: under 7 % of} 3160 -190 0 0 0.2 0.2 {}
T {R_clamp_bot} 3160 -170 0 0 0.2 0.2 {}

T {Hold timer} 3600 -1100 0 0 0.3 0.3 {}
T {Timed by rppd, which spreads 0.8 to 1.2, not rhigh.} 3600 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 -980 0 0 {name=M_hold_p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -1010 0 0 {name=l115 lab=VCC}
C {lab_pin.sym} 3640 -980 0 0 {name=l116 lab=enable_bar}
C {lab_pin.sym} 3680 -950 0 0 {name=l117 lab=hold}
C {lab_pin.sym} 3680 -980 0 0 {name=l118 lab=VCC}
T {8 um: C_hold charged within} 3830 -1010 0 0 0.2 0.2 {}
T {16 ns of EN rising} 3830 -990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4240 -980 0 0 {name=R_hold w=0.5e-6 l=19.3e-6 model=rppd body=GND spiceprefix=X b=11 m=1}
C {lab_pin.sym} 4240 -1010 0 0 {name=l119 lab=hold}
C {lab_pin.sym} 4240 -950 0 0 {name=l120 lab=hold_source}
T {120 kohm in 12 legs: hold 80 ns} 4410 -1010 0 0 0.2 0.2 {}
T {at ff, 140 ns at ss -40 C} 4410 -990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3660 -840 0 0 {name=M_hold_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -870 0 0 {name=l121 lab=hold_source}
C {lab_pin.sym} 3640 -840 0 0 {name=l122 lab=enable_bar}
C {lab_pin.sym} 3680 -810 0 0 {name=l123 lab=GND}
C {lab_pin.sym} 3680 -840 0 0 {name=l124 lab=GND}
T {At the ground end, so its} 3830 -870 0 0 0.2 0.2 {}
T {gate sees the full VCC} 3830 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4240 -840 0 0 {name=C_hold model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4240 -870 0 0 {name=l125 lab=hold}
C {lab_pin.sym} 4240 -810 0 0 {name=l126 lab=GND}
T {1 pF timing} 4410 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 -700 0 0 {name=M_detect_p l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -730 0 0 {name=l127 lab=VCC}
C {lab_pin.sym} 3640 -700 0 0 {name=l128 lab=hold}
C {lab_pin.sym} 3680 -670 0 0 {name=l129 lab=hold_bar}
C {lab_pin.sym} 3680 -700 0 0 {name=l130 lab=VCC}
T {3 um against 1 um: trips} 3830 -730 0 0 0.2 0.2 {}
T {at 0.41 to 0.48 VCC} 3830 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4240 -700 0 0 {name=M_detect_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 -730 0 0 {name=l131 lab=hold_bar}
C {lab_pin.sym} 4220 -700 0 0 {name=l132 lab=hold}
C {lab_pin.sym} 4260 -670 0 0 {name=l133 lab=GND}
C {lab_pin.sym} 4260 -700 0 0 {name=l134 lab=GND}
T {1 um, see M_detect_p} 4410 -730 0 0 0.2 0.2 {}

T {Bleed gate} 3600 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 -440 0 0 {name=M_bleed_p1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -470 0 0 {name=l135 lab=VCC}
C {lab_pin.sym} 3640 -440 0 0 {name=l136 lab=enable_bar}
C {lab_pin.sym} 3680 -410 0 0 {name=l137 lab=en_bleed}
C {lab_pin.sym} 3680 -440 0 0 {name=l138 lab=VCC}
T {Drives one 1 um gate} 3830 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 -440 0 0 {name=M_bleed_p2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4260 -470 0 0 {name=l139 lab=VCC}
C {lab_pin.sym} 4220 -440 0 0 {name=l140 lab=hold_bar}
C {lab_pin.sym} 4260 -410 0 0 {name=l141 lab=en_bleed}
C {lab_pin.sym} 4260 -440 0 0 {name=l142 lab=VCC}
T {Drives one 1 um gate} 4410 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3660 -300 0 0 {name=M_bleed_n1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -330 0 0 {name=l143 lab=en_bleed}
C {lab_pin.sym} 3640 -300 0 0 {name=l144 lab=enable_bar}
C {lab_pin.sym} 3680 -270 0 0 {name=l145 lab=bleed_stack}
C {lab_pin.sym} 3680 -300 0 0 {name=l146 lab=GND}
T {2 um series pair} 3830 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4240 -300 0 0 {name=M_bleed_n2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 -330 0 0 {name=l147 lab=bleed_stack}
C {lab_pin.sym} 4220 -300 0 0 {name=l148 lab=hold_bar}
C {lab_pin.sym} 4260 -270 0 0 {name=l149 lab=GND}
C {lab_pin.sym} 4260 -300 0 0 {name=l150 lab=GND}
T {2 um series pair} 4410 -330 0 0 0.2 0.2 {}

T {Clamp drive} 3600 -140 0 0 0.3 0.3 {}
T {clamp follows clamp_bar, so the top switch opens first} 3600 -100 0 0 0.2 0.2 {}
T {and the release does not kick vb_casc up.} 3600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 0 0 0 {name=M_clamp_p1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -30 0 0 {name=l151 lab=VCC}
C {lab_pin.sym} 3640 0 0 0 {name=l152 lab=enable}
C {lab_pin.sym} 3680 30 0 0 {name=l153 lab=clamp_stack}
C {lab_pin.sym} 3680 0 0 0 {name=l154 lab=VCC}
T {4 um series pair} 3830 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 0 0 0 {name=M_clamp_p2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4260 -30 0 0 {name=l155 lab=clamp_stack}
C {lab_pin.sym} 4220 0 0 0 {name=l156 lab=hold_bar}
C {lab_pin.sym} 4260 30 0 0 {name=l157 lab=clamp_early}
C {lab_pin.sym} 4260 0 0 0 {name=l158 lab=VCC}
T {4 um series pair} 4410 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3660 140 0 0 {name=M_clamp_n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 110 0 0 {name=l159 lab=clamp_early}
C {lab_pin.sym} 3640 140 0 0 {name=l160 lab=enable}
C {lab_pin.sym} 3680 170 0 0 {name=l161 lab=GND}
C {lab_pin.sym} 3680 140 0 0 {name=l162 lab=GND}
T {Minimum pull-down} 3830 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4240 140 0 0 {name=M_clamp_n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 110 0 0 {name=l163 lab=clamp_early}
C {lab_pin.sym} 4220 140 0 0 {name=l164 lab=hold_bar}
C {lab_pin.sym} 4260 170 0 0 {name=l165 lab=GND}
C {lab_pin.sym} 4260 140 0 0 {name=l166 lab=GND}
T {Minimum pull-down} 4410 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 280 0 0 {name=M_clamp_bar_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 250 0 0 {name=l167 lab=VCC}
C {lab_pin.sym} 3640 280 0 0 {name=l168 lab=clamp_early}
C {lab_pin.sym} 3680 310 0 0 {name=l169 lab=clamp_bar}
C {lab_pin.sym} 3680 280 0 0 {name=l170 lab=VCC}
T {4 um: drives the 20 um} 3830 250 0 0 0.2 0.2 {}
T {M_clamp_top} 3830 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4240 280 0 0 {name=M_clamp_bar_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 250 0 0 {name=l171 lab=clamp_bar}
C {lab_pin.sym} 4220 280 0 0 {name=l172 lab=clamp_early}
C {lab_pin.sym} 4260 310 0 0 {name=l173 lab=GND}
C {lab_pin.sym} 4260 280 0 0 {name=l174 lab=GND}
T {2 um} 4410 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 420 0 0 {name=M_clamp_buf_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 390 0 0 {name=l175 lab=VCC}
C {lab_pin.sym} 3640 420 0 0 {name=l176 lab=clamp_bar}
C {lab_pin.sym} 3680 450 0 0 {name=l177 lab=clamp}
C {lab_pin.sym} 3680 420 0 0 {name=l178 lab=VCC}
T {4 um: drives the 10 um} 3830 390 0 0 0.2 0.2 {}
T {M_clamp_bot} 3830 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4240 420 0 0 {name=M_clamp_buf_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 390 0 0 {name=l179 lab=clamp}
C {lab_pin.sym} 4220 420 0 0 {name=l180 lab=clamp_bar}
C {lab_pin.sym} 4260 450 0 0 {name=l181 lab=GND}
C {lab_pin.sym} 4260 420 0 0 {name=l182 lab=GND}
T {2 um} 4410 390 0 0 0.2 0.2 {}

T {LG gating} -2300 -1100 0 0 0.3 0.3 {}
T {vlogic is another supply, so LG may sit at 1.08 V under a 1.65 V VCC while disabled.} -2300 -1060 0 0 0.2 0.2 {}
T {The LG inverter then conducts, so its supply is switched off with EN.} -2300 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2240 -960 0 0 {name=M_lg_en l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -2220 -990 0 0 {name=l183 lab=VCC}
C {lab_pin.sym} -2260 -960 0 0 {name=l184 lab=enable_bar}
C {lab_pin.sym} -2220 -930 0 0 {name=l185 lab=lg_supply}
C {lab_pin.sym} -2220 -960 0 0 {name=l186 lab=VCC}
T {4 um: twice M_lg_p, keeps the trip point} -2070 -990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2240 -820 0 0 {name=M_lg_off l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -2220 -850 0 0 {name=l187 lab=high_gain}
C {lab_pin.sym} -2260 -820 0 0 {name=l188 lab=enable_bar}
C {lab_pin.sym} -2220 -790 0 0 {name=l189 lab=GND}
C {lab_pin.sym} -2220 -820 0 0 {name=l190 lab=GND}
T {Holds high_gain low when disabled} -2070 -850 0 0 0.2 0.2 {}
T {Wake precharge} 4940 -1100 0 0 0.3 0.3 {}
T {For a short pulse after EN rises, a second copy of the reference sinks another IREF from the} 4940 -1060 0 0 0.2 0.2 {}
T {PMOS gates, so every mirror output runs at twice its current while its decoupling charges.} 4940 -1040 0 0 0.2 0.2 {}
T {The main replica clamps vb_main, which rises 28 mV over its final level at most. The pulse also leaves on the precharge port.} 4940 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -900 0 0 {name=M_boost l=2u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -930 0 0 {name=l200 lab=boost_drain}
C {lab_pin.sym} 4980 -900 0 0 {name=l201 lab=IREF}
C {lab_pin.sym} 5020 -870 0 0 {name=l202 lab=GND}
C {lab_pin.sym} 5020 -900 0 0 {name=l203 lab=GND}
T {Copy of M_mirror: 50 uA more while precharging} 5150 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -900 0 0 {name=M_boost_en l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -930 0 0 {name=l204 lab=pmos_gate}
C {lab_pin.sym} 5580 -900 0 0 {name=l205 lab=precharge}
C {lab_pin.sym} 5620 -870 0 0 {name=l206 lab=boost_drain}
C {lab_pin.sym} 5620 -900 0 0 {name=l207 lab=GND}
T {Same switch as M_mirror_en} 5750 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -760 0 0 {name=M_timer_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -790 0 0 {name=l208 lab=VCC}
C {lab_pin.sym} 4980 -760 0 0 {name=l209 lab=enable_bar}
C {lab_pin.sym} 5020 -730 0 0 {name=l210 lab=timer_source}
C {lab_pin.sym} 5020 -760 0 0 {name=l211 lab=VCC}
C {sg13g2_pr/rppd.sym} 5600 -760 0 0 {name=R_timer w=0.5e-6 l=16e-6 model=rppd body=GND b=1 m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -790 0 0 {name=l212 lab=timer_source}
C {lab_pin.sym} 5600 -730 0 0 {name=l213 lab=timer}
T {17 kohm in 2 legs: the pulse ends 12 to 25 ns} 5750 -790 0 0 0.2 0.2 {}
T {after EN, once the mirror gates have settled} 5750 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -620 0 0 {name=C_timer model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -650 0 0 {name=l214 lab=timer}
C {lab_pin.sym} 5600 -590 0 0 {name=l215 lab=GND}
T {0.5 pF timing} 5750 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -620 0 0 {name=M_timer_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -650 0 0 {name=l216 lab=timer}
C {lab_pin.sym} 4980 -620 0 0 {name=l217 lab=enable_bar}
C {lab_pin.sym} 5020 -590 0 0 {name=l218 lab=GND}
C {lab_pin.sym} 5020 -620 0 0 {name=l219 lab=GND}
T {Empties the timer while disabled} 5150 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -480 0 0 {name=M_pre_p1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -510 0 0 {name=l220 lab=VCC}
C {lab_pin.sym} 4980 -480 0 0 {name=l221 lab=enable_bar}
C {lab_pin.sym} 5020 -450 0 0 {name=l222 lab=precharge_stack}
C {lab_pin.sym} 5020 -480 0 0 {name=l223 lab=VCC}
T {NOR of enable_bar and the timer} 5150 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -480 0 0 {name=M_pre_p2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -510 0 0 {name=l224 lab=precharge_stack}
C {lab_pin.sym} 5580 -480 0 0 {name=l225 lab=timer}
C {lab_pin.sym} 5620 -450 0 0 {name=l226 lab=precharge}
C {lab_pin.sym} 5620 -480 0 0 {name=l227 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -340 0 0 {name=M_pre_n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -370 0 0 {name=l228 lab=precharge}
C {lab_pin.sym} 4980 -340 0 0 {name=l229 lab=enable_bar}
C {lab_pin.sym} 5020 -310 0 0 {name=l230 lab=GND}
C {lab_pin.sym} 5020 -340 0 0 {name=l231 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -340 0 0 {name=M_pre_n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -370 0 0 {name=l232 lab=precharge}
C {lab_pin.sym} 5580 -340 0 0 {name=l233 lab=timer}
C {lab_pin.sym} 5620 -310 0 0 {name=l234 lab=GND}
C {lab_pin.sym} 5620 -340 0 0 {name=l235 lab=GND}
T {Cascode base precharge} 4940 -220 0 0 0.3 0.3 {}
T {vb_casc waits at 0.65 VCC while disabled and has 14.6 pF on it, which R_casc alone charges} 4940 -190 0 0 0.2 0.2 {}
T {in 60 to 75 ns. During the pulse a wide switch lifts it straight to VCC.} 4940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -100 0 0 {name=M_pre_bar_p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -130 0 0 {name=l300 lab=VCC}
C {lab_pin.sym} 4980 -100 0 0 {name=l301 lab=precharge}
C {lab_pin.sym} 5020 -70 0 0 {name=l302 lab=precharge_bar}
C {lab_pin.sym} 5020 -100 0 0 {name=l303 lab=VCC}
T {8 um: drives the 80 um switch} 5150 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -100 0 0 {name=M_pre_bar_n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -130 0 0 {name=l304 lab=precharge_bar}
C {lab_pin.sym} 5580 -100 0 0 {name=l305 lab=precharge}
C {lab_pin.sym} 5620 -70 0 0 {name=l306 lab=GND}
C {lab_pin.sym} 5620 -100 0 0 {name=l307 lab=GND}
T {4 um} 5750 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 40 0 0 {name=M_casc_pre l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 10 0 0 {name=l308 lab=VCC}
C {lab_pin.sym} 4980 40 0 0 {name=l309 lab=precharge_bar}
C {lab_pin.sym} 5020 70 0 0 {name=l310 lab=vb_casc}
C {lab_pin.sym} 5020 40 0 0 {name=l311 lab=VCC}
T {80 um: vb_casc within 6 mV of its final level} 5150 10 0 0 0.2 0.2 {}
T {when the pulse ends (ss_cold, tt, ff_hot)} 5150 30 0 0 0.2 0.2 {}
T {Input mute drive} -1400 -1280 0 0 0.3 0.3 {}
T {mute is high while disabled, so M_mute in lna_main shorts rf_in} -1400 -1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1340 -1160 0 0 {name=M_mute_p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -1190 0 0 {name=l236 lab=VCC}
C {lab_pin.sym} -1360 -1160 0 0 {name=l237 lab=enable}
C {lab_pin.sym} -1320 -1130 0 0 {name=l238 lab=mute}
C {lab_pin.sym} -1320 -1160 0 0 {name=l239 lab=VCC}
T {8 um: 80 um of hv gate up} -1170 -1190 0 0 0.2 0.2 {}
T {within 2 ns of EN falling} -1170 -1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 -1160 0 0 {name=M_mute_n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -1190 0 0 {name=l240 lab=mute}
C {lab_pin.sym} -780 -1160 0 0 {name=l241 lab=enable}
C {lab_pin.sym} -740 -1130 0 0 {name=l242 lab=GND}
C {lab_pin.sym} -740 -1160 0 0 {name=l243 lab=GND}
T {4 um: the mute lets go within} -590 -1190 0 0 0.2 0.2 {}
T {1 ns of EN rising} -590 -1170 0 0 0.2 0.2 {}
