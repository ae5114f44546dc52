* LNA disabled while running, high gain
.include spice/lna.sp

Vcc VCC 0 {vdd}
Iref 0 IREF 50u
Ven en_src 0 pwl(0 {vlogic} 20n {vlogic} 21n 0)
Ren en_src EN 1k
Vlg lg_src 0 0
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
Rs RFIN 0 50
Rl RFOUT 0 50

.control
define vmax(a, b) (a + b + abs(a - b))/2
tran 0.5n 4u
let vce = vmax(v(xdut.xcore.cn) - v(xdut.emit), v(xdut.coll) - v(xdut.xcore.cn))
let lv = vmax(vmax(v(xdut.xcore.cn), v(xdut.xcore.xaux.gate)), v(xdut.vb_aux))
meas tran lv_peak_v max lv from=20n to=4u
meas tran vce_peak_v max vce from=20n to=4u
meas tran vce_settled_v max vce from=3.5u to=4u
meas tran cn_settled_v avg v(xdut.xcore.cn) from=3.5u to=4u
.endc
.end
