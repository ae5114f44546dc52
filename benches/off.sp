* LNA disabled, settled
.include spice/lna.sp

Vcc VCC 0 {vdd}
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
tran 10n 4u
let vce = vmax(v(xdut.xcore.cn) - v(xdut.emit), v(xdut.coll) - v(xdut.xcore.cn))
let lv = vmax(vmax(v(xdut.xcore.cn), v(xdut.xcore.xaux.gate)), v(xdut.vb_aux))
meas tran vce_max_v max vce from=3u to=4u
meas tran lv_max_v max lv from=3u to=4u
meas tran idd_a avg i(vcc) from=3u to=4u
let idd = -idd_a*1e6
echo "idd_off_ua = $&idd"
.endc
.end
