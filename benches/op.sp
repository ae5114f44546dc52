* LNA DC state, enabled, then with the reference missing
.include spice/lna.sp

.param iref_on=1
Vcc VCC 0 {vdd}
Iref 0 IREF {50u*iref_on}
Ven en_src 0 {vlogic}
Ren en_src EN 1k
Vlg lg_src 0 0
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
Rs RFIN 0 50
Rl RFOUT 0 50

.control
define vmax(a, b) (a + b + abs(a - b))/2
define vmin(a, b) (a + b - abs(a - b))/2

* settled transient, then the last 100 ns
tran 1n 600n
let vce1 = v(xdut.xcore.cn) - v(xdut.emit)
let vce2 = v(xdut.coll) - v(xdut.xcore.cn)
let lv = vmax(vmax(v(xdut.xcore.cn), v(xdut.xcore.xaux.gate)), v(xdut.vb_aux))
meas tran vce1_v avg vce1 from=500n to=600n
meas tran vce2_v avg vce2 from=500n to=600n
meas tran lv_v max lv from=500n to=600n
meas tran idd_a avg i(vcc) from=500n to=600n
let vcemin = vmin(vce1_v, vce2_v)
let vcemax = vmax(vce1_v, vce2_v)
let p = -idd_a*1e3*v(VCC)[0]
echo "vce_min_v = $&vcemin"
echo "vce_max_v = $&vcemax"
echo "lv_max_v = $&lv_v"
echo "p_op_mw = $&p"

* reference missing
alterparam iref_on=0
reset
tran 1n 600n
let lv = vmax(vmax(v(xdut.xcore.cn), v(xdut.xcore.xaux.gate)), v(xdut.vb_aux))
meas tran lv_noref_v max lv from=500n to=600n
echo "lv_noref_max_v = $&lv_noref_v"
.endc
.end
