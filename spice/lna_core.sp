* LNA core: the four drawn leaves and their estimated wire loads
.subckt lna_core rf_in emit coll rfout vb_main vb_casc vb_aux sw_gate en_bleed GND
Xmain rf_in base emit cn coll vb_main vb_casc en_bleed GND lna_main
Xaux cn vb_aux GND lna_aux
Xgainsw coll base sw_gate GND lna_gainsw
Xtap coll rfout GND lna_tap

* wire loads, dropped once each leaf is extracted
Cw_rf_in rf_in GND 20f
Cw_base base GND 30f
Cw_emit emit GND 20f
Cw_cn cn GND 30f
Cw_coll coll GND 30f
Cw_rfout rfout GND 20f
.ends lna_core
