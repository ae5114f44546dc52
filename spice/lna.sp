* LNA: core, bias generator and the three coils
.include coil.sp
.include lna_core.sp

.subckt lna RFIN RFOUT VCC GND EN LG IREF
Xcore rf_in emit coll RFOUT vb_main vb_casc vb_aux sw_gate precharge en_bleed GND lna_core
Xbias VCC GND IREF EN LG vb_main vb_casc vb_aux sw_gate en_bleed precharge lna_bias

* coils off the drawn core
Xlg RFIN rf_in coil L=3.15n
Xle emit GND coil L=0.36n
Xlc VCC coll coil L=2.05n
.ends lna
