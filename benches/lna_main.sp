* lna_main: cascode collector current from a replica bias
* one-emitter replica fed 0.33 mA, as in lna_bias
Vcc VCC 0 {vdd}
Iref VCC vb_main 0.33m
XQ_rep vb_main replica_base 0 0 npn13G2 Nx=1
XR_rep vb_main replica_base 0 rppd w=1e-6 l=18.3e-6 m=1 b=3

* cascode base from VCC through the bias filter, tank coil resistance on coll
Rcasc VCC vb_casc 470
Ccasc vb_casc 0 5p
Vcoll coll_supply 0 {vdd}
Rcoll coll_supply coll 5
Ren VCC en_bleed 1k

* 50 ohm source, degeneration coil resistance
Rs rf_in 0 50
Re emit 0 0.2

* mute at 0 V: the input shunt switch stays off
Xdut rf_in base emit cn coll vb_main vb_casc en_bleed 0 0 0 0 lna_main

.save i(vcoll)

* settled transient, because the operating point of the self-heating HBTs can need gmin stepping
.control
tran 1n 300n
let ic_coll = -i(vcoll)*1e3
meas tran ic_coll_ma avg ic_coll from=200n to=300n
.endc
.end
