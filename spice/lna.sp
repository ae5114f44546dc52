* LNA: core, bias generator and the three coils
.include coil.sp
.include lna_core.sp

* coils off the drawn core, also used by the model's block benches
.param l_in=3.0n l_degen=0.36n l_tank=1.98n

* coils' DC resistance as a fraction of their 3.5 GHz loss; 1 is the sign-off end, real 0402 and
* 0603 wire-wound parts sit near 0.05 (make coil-dc)
.param coil_dc_fraction=1

* length of the vb_casc route from lna_bias to the core
.param casc_length=150u

.subckt lna RFIN RFOUT VCC GND EN LG IREF
Xcore rf_in emit coll RFOUT vb_main vb_casc vb_aux sw_gate precharge en_bleed mute GND lna_core
Xbias VCC GND IREF EN LG bias_main bias_casc bias_aux bias_sw_gate bias_en_bleed bias_precharge
+ bias_mute lna_bias

Xroute_main bias_main vb_main GND bias_route
Xroute_casc bias_casc vb_casc GND casc_route length={casc_length}
Xroute_aux bias_aux vb_aux GND bias_route
Xroute_sw_gate bias_sw_gate sw_gate GND bias_route
Xroute_en_bleed bias_en_bleed en_bleed GND bias_route
Xroute_precharge bias_precharge precharge GND bias_route
Xroute_mute bias_mute mute GND bias_route

Xlg RFIN rf_in coil L={l_in}
Xle emit GND coil L={l_degen}
Xlc VCC coll coil L={l_tank}
.ends lna

* routes from lna_bias to the core, until the two are drawn together: 150 um of 2 um Metal3
* with 20 fF to GND
.subckt bias_route a b GND
R1 a b 7
C1 b GND 20f
.ends bias_route

* vb_casc's route also carries its inductance, 1 nH/mm, and the least sheet resistance of
* the kit's Metal3, 73 mohm/sq, because a less damped route is the harder case for Q2's base
.subckt casc_route a b GND length=150u
L1 a mid {length*1e-6}
R1 mid b {0.073*length/2u}
C1 b GND {length*0.13e-9}
.ends casc_route
