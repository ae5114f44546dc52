* LNA: core, bias generator and the three coils
.include coil.sp
.include lna_core.sp

* coils off the drawn core, also used by the model's block benches
.param l_in=3.15n l_degen=0.36n l_tank=2.05n

.subckt lna RFIN RFOUT VCC GND EN LG IREF
Xcore rf_in emit coll RFOUT vb_main vb_casc vb_aux sw_gate precharge en_bleed GND lna_core
Xbias VCC GND IREF EN LG vb_main vb_casc vb_aux sw_gate en_bleed precharge lna_bias

Xlg RFIN rf_in coil L={l_in}
Xle emit GND coil L={l_degen}
Xlc VCC coll coil L={l_tank}
.ends lna
