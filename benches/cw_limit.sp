* LNA under a CW burst at RFIN in one state: peak stress over the burst, at 10 ps steps
.include spice/lna.sp

* 2 V of EMF is +10 dBm available from 50 ohm; vcc_on=0 holds VCC and IREF at 0 V
.param cw_emf=2 cw_freq=3.5e9 en_level=0 lg_level=0 vcc_on=1 burst=20n
.csparam burst = {burst}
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

.save v(xdut.vb_casc)

.control
tran 10p $&burst 0 10p
.endc
.include benches/cw_stress.inc

.control
meas tran peak max vce_q1 from=0 to=$&burst
echo "vce_q1_peak_v = $&peak"
meas tran peak max vce_q2 from=0 to=$&burst
echo "vce_q2_peak_v = $&peak"
meas tran peak max vbe_reverse from=0 to=$&burst
echo "vbe_reverse_v = $&peak"
meas tran peak max lv_terminal from=0 to=$&burst
echo "lv_terminal_peak_v = $&peak"
meas tran peak max hv_terminal from=0 to=$&burst
echo "hv_terminal_peak_v = $&peak"

* the slow node before the burst, and how far the burst moved it
meas tran slow_start find v(xdut.vb_casc) at=0
let last = burst - 1n
meas tran slow_end avg v(xdut.vb_casc) from=$&last to=$&burst
let slow_drift = (slow_end - slow_start)*1e3
echo "slow_start_v = $&slow_start"
echo "slow_drift_mv = $&slow_drift"
.endc
.end
