* Disabled LNA under CW at RFIN with vb_casc held in six steps, at 10 ps steps
.include spice/lna.sp

* hold_top is vb_casc's value before the burst; each step moves the hold down by hold_step, the
* first after hold_first and the others after hold_length
.param cw_emf=2 cw_freq=3.5e9 en_level=0 lg_level=0 vcc_on=1 hold_top=0.9 hold_step=0.15 hold_first=100n hold_length=60n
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

* bench hold on the slow node, which the CW would otherwise pump for microseconds
Vhold xdut.vb_casc 0 pwl(0 {hold_top} {hold_first} {hold_top}
+ {hold_first+1n} {hold_top-hold_step} {hold_first+hold_length} {hold_top-hold_step}
+ {hold_first+hold_length+1n} {hold_top-2*hold_step} {hold_first+2*hold_length} {hold_top-2*hold_step}
+ {hold_first+2*hold_length+1n} {hold_top-3*hold_step} {hold_first+3*hold_length} {hold_top-3*hold_step}
+ {hold_first+3*hold_length+1n} {hold_top-4*hold_step} {hold_first+4*hold_length} {hold_top-4*hold_step}
+ {hold_first+4*hold_length+1n} {hold_top-5*hold_step} {hold_first+5*hold_length} {hold_top-5*hold_step})

* the step lengths, for the control blocks
.csparam first_length = {hold_first}
.csparam step_length = {hold_length}
.csparam stop = {hold_first+5*hold_length}

.save i(vhold) v(xdut.vb_casc)

.control
tran 10p $&stop 0 10p
.endc
.include benches/cw_stress.inc

.control
* the last 40 ns of each step: the current the circuit draws from the hold over each half, and
* the stress over both
foreach step 0 1 2 3 4 5
  let finished = first_length + $step*step_length
  let settled = finished - 40n
  let middle = finished - 20n
  meas tran held avg v(xdut.vb_casc) from=$&settled to=$&finished
  meas tran hold_first avg i(vhold) from=$&settled to=$&middle
  meas tran hold_second avg i(vhold) from=$&middle to=$&finished
  let sink_first = -hold_first*1e6
  let sink_second = -hold_second*1e6
  echo "held_v_$step = $&held"
  echo "sink_first_ua_$step = $&sink_first"
  echo "sink_second_ua_$step = $&sink_second"
  meas tran peak max vce_q1 from=$&settled to=$&finished
  echo "vce_q1_peak_v_$step = $&peak"
  meas tran peak max vce_q2 from=$&settled to=$&finished
  echo "vce_q2_peak_v_$step = $&peak"
  meas tran peak max vbe_reverse from=$&settled to=$&finished
  echo "vbe_reverse_v_$step = $&peak"
  meas tran peak max lv_terminal from=$&settled to=$&finished
  echo "lv_terminal_peak_v_$step = $&peak"
  meas tran peak max hv_terminal from=$&settled to=$&finished
  echo "hv_terminal_peak_v_$step = $&peak"
end
.endc
.end
