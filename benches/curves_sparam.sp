* LNA S21 and S11 from 3.0 to 4.0 GHz, high and low gain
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
sp lin 41 3.0e9 4.0e9
let s21_hg = db(s_2_1)
let s11_hg = db(s_1_1)
alterparam lg_on=1
reset
sp lin 41 3.0e9 4.0e9
let s21_lg = db(s_2_1)
let s11_lg = db(s_1_1)
let s21_hg = sp1.s21_hg
let s11_hg = sp1.s11_hg
wrdata curves.txt s21_hg s11_hg s21_lg s11_lg

* 3.5 GHz is point 20
let hg = s21_hg[20]
let lg = s21_lg[20]
echo "s21_hg_3p5_db = $&hg"
echo "s21_lg_3p5_db = $&lg"
.endc
.end
