* Disabled LNA under CW at RFIN from vb_casc's end value: held 60 ns, then free for 240 ns
.include spice/lna.sp

* hold_end is where the hold's current crosses zero in benches/cw_hold.sp
.param cw_emf=2 cw_freq=3.5e9 en_level=0 lg_level=0 vcc_on=1 hold_end=0.5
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

* bench hold on vb_casc, released at 60 ns
Vhold hold 0 {hold_end}
Vrelease release 0 pwl(0 1 60n 1 61n 0)
Shold hold xdut.vb_casc release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.save v(xdut.vb_casc)

.control
tran 10p 300n 0 10p
.endc
.include benches/cw_stress.inc

.control
* the burst starts at the end value too, as the next slot would if the node had not recovered
meas tran peak max vce_q1 from=0 to=300n
echo "vce_q1_peak_v = $&peak"
meas tran peak max vce_q2 from=0 to=300n
echo "vce_q2_peak_v = $&peak"
meas tran peak max vbe_reverse from=0 to=300n
echo "vbe_reverse_v = $&peak"
meas tran peak max lv_terminal from=0 to=300n
echo "lv_terminal_peak_v = $&peak"
meas tran peak max hv_terminal from=0 to=300n
echo "hv_terminal_peak_v = $&peak"

* the same once the burst's start has passed, for the record
meas tran peak max vce_q1 from=100n to=300n
echo "vce_q1_settled_v = $&peak"
meas tran peak max vce_q2 from=100n to=300n
echo "vce_q2_settled_v = $&peak"
meas tran peak max vbe_reverse from=100n to=300n
echo "vbe_reverse_settled_v = $&peak"
meas tran peak max lv_terminal from=100n to=300n
echo "lv_terminal_settled_v = $&peak"
meas tran peak max hv_terminal from=100n to=300n
echo "hv_terminal_settled_v = $&peak"

* the slow node's drift once free
meas tran slow_free avg v(xdut.vb_casc) from=80n to=100n
meas tran slow_end avg v(xdut.vb_casc) from=280n to=300n
let slow_drift = (slow_end - slow_free)*1e3
echo "slow_drift_mv = $&slow_drift"
.endc
.end
