* LNA S21 from 1 to 10 GHz, high and low gain
.include spice/lna.sp

.param lg_on=0
Vcc VCC 0 {vdd}
Iref 0 IREF 50u
Ven en_src 0 {vlogic}
Ren en_src EN 1k
Vlg lg_src 0 {lg_on*vlogic}
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
sp lin 91 1e9 10e9
let s21_hg = db(s_2_1)
alterparam lg_on=1
reset
sp lin 91 1e9 10e9
let s21_lg = db(s_2_1)
let s21_hg = sp1.s21_hg
wrdata s21_wide.txt s21_hg s21_lg

* 0.1 GHz a point: 2.6 GHz is point 16, 5.0 GHz point 40, the band points 23 to 28
let band_hg = s21_hg[23,28]
let band_lg = s21_lg[23,28]
let hg_low = s21_hg[16]
let hg_band = vecmin(band_hg)
let hg_high = s21_hg[40]
let lg_low = s21_lg[16]
let lg_band = vecmin(band_lg)
let lg_high = s21_lg[40]
let hg_peak = vecmax(s21_hg)
let lg_peak = vecmax(s21_lg)
echo "s21_hg_2p6_db = $&hg_low"
echo "s21_hg_band_min_db = $&hg_band"
echo "s21_hg_5p0_db = $&hg_high"
echo "s21_hg_max_db = $&hg_peak"
echo "s21_lg_2p6_db = $&lg_low"
echo "s21_lg_band_min_db = $&lg_band"
echo "s21_lg_5p0_db = $&lg_high"
echo "s21_lg_max_db = $&lg_peak"
.endc
.end
