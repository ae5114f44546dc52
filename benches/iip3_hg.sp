* LNA two-tone test, high gain, -30 dBm a tone
.include spice/lna.sp

* 20 mV of EMF a tone is -30 dBm available from 50 ohm
Vcc VCC 0 {vdd}
Iref 0 IREF 50u
Ven en_src 0 {vlogic}
Ren en_src EN 1k
Vlg lg_src 0 0
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
V1 tone1 0 dc 0 sin(0 20m 3.49e9)
V2 tone2 tone1 dc 0 sin(0 20m 3.51e9)
Rs tone2 RFIN 50
Rl RFOUT 0 50

.save v(RFOUT) v(xdut.xcore.cn) v(xdut.emit) v(xdut.coll) v(xdut.xcore.xaux.gate) v(xdut.vb_aux)

.control
define vmax(a, b) (a + b + abs(a - b))/2
tran 2p 200n 0 2p

* stress over the analysis window
let vce = vmax(v(xdut.xcore.cn) - v(xdut.emit), v(xdut.coll) - v(xdut.xcore.cn))
let lv = vmax(vmax(v(xdut.xcore.cn), v(xdut.xcore.xaux.gate)), v(xdut.vb_aux))
meas tran vce_peak_v max vce from=100n to=200n
meas tran lv_peak_v max lv from=100n to=200n

* uniform samples for the FFT
linearize v(RFOUT)
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata tran.txt v(RFOUT)
.endc
.end
