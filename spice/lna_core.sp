* LNA core: the four drawn leaves and the wiring between them

* ground returns of the cascode base, each to the macro's ground beside it, by hand and counted
* twice: C_cb's 25 um TopMetal1 lead, plate and tabs 20 pH; the snubbers' taps, rsil, MIM and the
* TopMetal2 sheet back over it 5 pH each, 2.5 pH for the pair
.param cb_loop=40p snub_loop=5p

.subckt lna_core rf_in emit coll rfout vb_main vb_casc vb_aux sw_gate precharge en_bleed mute GND
Xmain rf_in base emit cn coll vb_main vb_casc en_bleed mute GND gnd_cb gnd_sn lna_main
Lcb_loop gnd_cb GND {cb_loop}
Lsnub_loop gnd_sn GND {snub_loop}
Xaux cn vb_aux GND lna_aux
Xgainsw coll base sw_gate precharge GND lna_gainsw
Xtap coll rfout GND lna_tap
Xwiring rf_in base emit cn coll rfout GND lna_wiring
.ends lna_core

* wiring between the leaves and out to the coil and pad terminals, which no leaf draws;
* the wiring inside each leaf comes from its extraction
.subckt lna_wiring rf_in base emit cn coll rfout GND
Cw_rf_in rf_in GND 20f
Cw_base base GND 10f
Cw_emit emit GND 20f
Cw_cn cn GND 5f
Cw_coll coll GND 20f
Cw_rfout rfout GND 20f
.ends lna_wiring
