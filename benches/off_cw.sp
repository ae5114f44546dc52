* LNA disabled under its own transmitter: +10 dBm CW at 3.5 GHz into RFIN for 50 ns, then EN rises
.include spice/lna.sp

* 2 V of EMF is +10 dBm available from 50 ohm; the wanted tone is -30 dBm
.param cw_emf=2 cw_freq=3.5e9 cw_off=51n en_on=55n lg_level=0
Vcc VCC 0 {vdd}
Iref 0 IREF 50u
Ven en_src 0 pwl(0 0 {en_on} 0 {en_on+1n} {vlogic})
Ren en_src EN 1k
Vlg lg_src 0 {lg_level}
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
Venv cw_env 0 pwl(0 0 1n 1 {cw_off-1n} 1 {cw_off} 0)
Bcw cw 0 v = {cw_emf}*v(cw_env)*sin(2*pi*cw_freq*time)
Vrf tone cw dc 0 sin(0 20m 3.5e9)
Rs tone RFIN 50
Rl RFOUT 0 50

.save v(RFOUT) v(EN) v(xdut.rf_in) v(xdut.emit) v(xdut.coll) v(xdut.xcore.base) v(xdut.xcore.cn)
+ v(xdut.xcore.xaux.gate) v(xdut.vb_aux) v(xdut.xcore.xgainsw.drain) v(xdut.xcore.xgainsw.source)
+ v(xdut.xcore.xgainsw.gate) v(xdut.xcore.xgainsw.load_drain) v(xdut.vb_casc) v(xdut.vb_main)

.control
define vmax(a, b) (a + b + abs(a - b))/2
tran 10p 355n 0 10p

* stress from the CW's start until EN rises
let vce = vmax(v(xdut.xcore.cn) - v(xdut.emit), v(xdut.coll) - v(xdut.xcore.cn))
meas tran vce_peak_v max vce from=0 to=55n
let vbe_reverse = v(xdut.emit) - v(xdut.xcore.base)
meas tran vbe_reverse_v max vbe_reverse from=0 to=55n
let lv = vmax(vmax(v(xdut.xcore.cn), v(xdut.xcore.xaux.gate)), v(xdut.vb_aux))
meas tran lv_peak_v max lv from=0 to=55n
let hv_sw = vmax(abs(v(xdut.xcore.xgainsw.drain) - v(xdut.xcore.xgainsw.source)), abs(v(xdut.xcore.xgainsw.gate) - v(xdut.xcore.xgainsw.drain)))
let hv_load = vmax(abs(v(xdut.xcore.xgainsw.load_drain)), abs(v(xdut.xcore.xgainsw.gate) - v(xdut.xcore.xgainsw.source)))
let hv = vmax(vmax(hv_sw, hv_load), abs(v(xdut.rf_in)))
meas tran hv_peak_v max hv from=0 to=55n

* drift of the slow bias nodes over the CW, which a longer burst would keep building
meas tran casc_start avg v(xdut.vb_casc) from=0 to=1n
meas tran casc_end avg v(xdut.vb_casc) from=45n to=50n
meas tran base_start avg v(xdut.xcore.base) from=0 to=1n
meas tran base_end avg v(xdut.xcore.base) from=45n to=50n
let casc_drift = (casc_end - casc_start)*1e3
let base_drift = (base_end - base_start)*1e3
echo "casc_drift_mv = $&casc_drift"
echo "base_drift_mv = $&base_drift"

* uniform samples for the wake-up envelope
linearize v(RFOUT) v(EN)
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata tran.txt v(RFOUT) v(EN)
.endc
.end
