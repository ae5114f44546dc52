* LNA wake-up from EN, -30 dBm at 3.5 GHz; the deck sets lg_on
.include spice/lna.sp

Vcc VCC 0 {vdd}
Iref 0 IREF 50u
Ven en_src 0 pwl(0 0 5n 0 6n {vlogic})
Ren en_src EN 1k
Vlg lg_src 0 {lg_on*vlogic}
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
Vrf tone 0 dc 0 sin(0 20m 3.5e9)
Rs tone RFIN 50
Rl RFOUT 0 50

.save v(RFOUT) v(EN) v(VCC) i(vcc) v(xdut.xcore.base) v(xdut.xcore.cn) v(xdut.xcore.xaux.gate) v(xdut.vb_aux)
+ v(xdut.emit) v(xdut.coll)

.control
define vmax(a, b) (a + b + abs(a - b))/2
tran 5p 400n 0 5p

* power and lv stress
meas tran idd_a avg i(vcc) from=300n to=400n
let p = -idd_a*1e3*v(VCC)[0]
echo "p_mw = $&p"
let lv = vmax(vmax(v(xdut.xcore.cn), v(xdut.xcore.xaux.gate)), v(xdut.vb_aux))
meas tran lv_peak_v max lv from=5n to=400n

* base error at 200 ns against its final value
meas tran base_200 avg v(xdut.xcore.base) from=195n to=205n
meas tran base_final avg v(xdut.xcore.base) from=300n to=400n
let base_err = abs(base_200 - base_final)*1e3
echo "base_error_200ns_mv = $&base_err"

* uniform samples for the envelope and the HBTs' headroom after it
let vce_q1 = v(xdut.xcore.cn) - v(xdut.emit)
let vce_q2 = v(xdut.coll) - v(xdut.xcore.cn)
linearize v(RFOUT) v(EN) vce_q1 vce_q2
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata tran.txt v(RFOUT) v(EN) vce_q1 vce_q2
.endc
