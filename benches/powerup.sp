* LNA supply ramp from 0 in 1 us with EN low
.include spice/lna.sp

Vcc VCC 0 pwl(0 0 1u {vdd})
Iref 0 IREF 50u
Ven en_src 0 0
Ren en_src EN 1k
Vlg lg_src 0 0
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
Rs RFIN 0 50
Rl RFOUT 0 50

.control
define vmax(a, b) (a + b + abs(a - b))/2
tran 2n 6u uic
let vce = vmax(v(xdut.xcore.cn) - v(xdut.emit), v(xdut.coll) - v(xdut.xcore.cn))
let lv = vmax(vmax(v(xdut.xcore.cn), v(xdut.xcore.xaux.gate)), v(xdut.vb_aux))
meas tran vce_peak_v max vce from=0 to=6u
meas tran lv_peak_v max lv from=0 to=6u
meas tran vb_casc_ramp_end_v find v(xdut.vb_casc) at=1u
meas tran vce_settled_v max vce from=5u to=6u
.endc
.end
