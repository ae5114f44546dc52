* LNA two-tone test at 3.49 and 3.51 GHz; the deck sets lg_on and the EMF a tone
.include spice/lna.sp

Vcc VCC 0 {vdd}
Iref 0 IREF 50u
Ven en_src 0 {vlogic}
Ren en_src EN 1k
Vlg lg_src 0 {lg_on*vlogic}
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
V1 tone1 0 dc 0 sin(0 {emf} 3.49e9)
V2 tone2 tone1 dc 0 sin(0 {emf} 3.51e9)
Rs tone2 RFIN 50
Rl RFOUT 0 50

.save v(RFOUT) v(xdut.xcore.cn) v(xdut.emit) v(xdut.coll) v(xdut.xcore.xaux.gate) v(xdut.vb_aux)
+ v(xdut.xcore.xgainsw.gate) v(xdut.xcore.xgainsw.drain) v(xdut.xcore.xgainsw.source) v(lg_src)

.control
define vmax(a, b) (a + b + abs(a - b))/2
tran 4p 150n 0 4p

* stress over the analysis window
let vce = vmax(v(xdut.xcore.cn) - v(xdut.emit), v(xdut.coll) - v(xdut.xcore.cn))
let lv = vmax(vmax(v(xdut.xcore.cn), v(xdut.xcore.xaux.gate)), v(xdut.vb_aux))
meas tran vce_peak_v max vce from=50n to=150n
meas tran lv_peak_v max lv from=50n to=150n

* least gate drive of the feedback switch over its channel, low gain only
let low_gain = v(lg_src)[0]
if low_gain > 0.5
  let gate_drive = v(xdut.xcore.xgainsw.gate) - vmax(v(xdut.xcore.xgainsw.drain), v(xdut.xcore.xgainsw.source))
  meas tran sw_drive_min_v min gate_drive from=50n to=150n
end

* uniform samples for the FFT
linearize v(RFOUT)
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata tran.txt v(RFOUT)
.endc
