* LNA disabled, settled, with LG low and then held high
.include spice/lna.sp

.param lg_level=0
Vcc VCC 0 {vdd}
Iref 0 iref_src 50u
Viref iref_src IREF 0
Ven en_src 0 0
Ren en_src EN 1k
Vlg lg_src 0 {lg_level}
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
Rs RFIN 0 50
Rl RFOUT 0 50

.control
define vmax(a, b) (a + b + abs(a - b))/2
tran 10n 4u
let vce = vmax(v(xdut.xcore.cn) - v(xdut.emit), v(xdut.coll) - v(xdut.xcore.cn))
let lv = vmax(vmax(v(xdut.xcore.cn), v(xdut.xcore.xaux.gate)), v(xdut.vb_aux))
meas tran vce_low max vce from=3u to=4u
meas tran lv_low max lv from=3u to=4u
meas tran idd_low avg i(vcc) from=3u to=4u
meas tran iref_pin_v avg v(IREF) from=3u to=4u
meas tran iref_a avg i(viref) from=3u to=4u

* LG held at the lowest logic high, where the LG inverter leaks most
alterparam lg_level=1.08
reset
tran 10n 4u
let vce = vmax(v(xdut.xcore.cn) - v(xdut.emit), v(xdut.coll) - v(xdut.xcore.cn))
let lv = vmax(vmax(v(xdut.xcore.cn), v(xdut.xcore.xaux.gate)), v(xdut.vb_aux))
meas tran vce_high max vce from=3u to=4u
meas tran lv_high max lv from=3u to=4u
meas tran idd_high avg i(vcc) from=3u to=4u

let vcemax = vmax(tran1.vce_low, vce_high)
let lvmax = vmax(tran1.lv_low, lv_high)
let idd = vmax(-tran1.idd_low, -idd_high)*1e6
let idd_lg = -idd_high*1e6
echo "vce_max_v = $&vcemax"
echo "lv_max_v = $&lvmax"
echo "idd_off_ua = $&idd"
echo "idd_off_lg_high_ua = $&idd_lg"

* the reference is sunk while disabled too
let iref = tran1.iref_a*1e6
echo "iref_off_ua = $&iref"
let iref_pin = tran1.iref_pin_v
echo "iref_pin_off_v = $&iref_pin"
.endc
.end
