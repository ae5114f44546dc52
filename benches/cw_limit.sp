* LNA under a short CW at RFIN: peak HBT stress in one state, 20 ns at 10 ps steps
.include spice/lna.sp

* 2 V of EMF is +10 dBm available from 50 ohm; vcc_on=0 holds VCC and IREF at 0 V
.param cw_emf=2 cw_freq=3.5e9 en_level=0 lg_level=0 vcc_on=1
Vcc VCC 0 {vcc_on*vdd}
Iref 0 IREF {vcc_on*50u}
Ven en_src 0 {en_level*vlogic}
Ren en_src EN 1k
Vlg lg_src 0 {lg_level*vlogic}
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
Venv cw_env 0 pwl(0 0 1n 1)
Bcw cw 0 v = {cw_emf}*v(cw_env)*sin(2*pi*cw_freq*time)
Rs cw RFIN 50
Rl RFOUT 0 50

.save v(xdut.emit) v(xdut.coll) v(xdut.xcore.base) v(xdut.xcore.cn)

.control
define vmax(a, b) (a + b + abs(a - b))/2
tran 10p 20n 0 10p

* Q1 and Q2 apart, then the larger
let vce_q1 = v(xdut.xcore.cn) - v(xdut.emit)
let vce_q2 = v(xdut.coll) - v(xdut.xcore.cn)
let vbe_reverse = v(xdut.emit) - v(xdut.xcore.base)
meas tran q1_max max vce_q1 from=0 to=20n
meas tran q2_max max vce_q2 from=0 to=20n
meas tran reverse_max max vbe_reverse from=0 to=20n
let vce_max = vmax(q1_max, q2_max)
echo "vce_q1_peak_v = $&q1_max"
echo "vce_q2_peak_v = $&q2_max"
echo "vce_peak_v = $&vce_max"
echo "vbe_reverse_v = $&reverse_max"
.endc
.end
