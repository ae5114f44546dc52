* lna_aux alone: M_aux against a one-finger replica, DC and at 3.5 GHz
* vb_aux from a fixed bias through a resistor, cn from a source through 1 ohm, and a replica
* finger at the same gate and drain voltages; id_ratio and g_rf_ratio divide by that finger

.param vg=0.52 vd=0.66
Vb vb_src 0 {vg}
Rb vb_src vb_aux 10k
Vcn cn_src 0 dc {vd} ac 1
Rcn cn_src cn 1
Xdut cn vb_aux 0 lna_aux

* replica: one 10 um finger, gate driven at RF (ac 1) to give its gm
Vrg rg 0 dc {vg} ac 1
Vrd rd 0 {vd}
XMrep rd rg 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1

.control
op
let id_aux = -i(vcn)
let id_rep = -i(vrd)
let ratio = id_aux/id_rep
let ma = id_aux*1e3
echo "id_aux_ma = $&ma"
echo "id_ratio = $&ratio"
ac lin 1 3.5e9 3.5e9
let y = -i(vcn)/v(cn)
let gm_rep = real(-i(vrd))
let g_aux = real(y)
let g_ms = g_aux*1e3
let g_rep_ms = gm_rep*1e3
let g_ratio = g_aux/gm_rep
let h = mag(v(xdut.gate)/v(cn))
echo "g_rf_ms = $&g_ms"
echo "gm_rep_ms = $&g_rep_ms"
echo "g_rf_ratio = $&g_ratio"
echo "gate_cn = $&h"
.endc
.end
