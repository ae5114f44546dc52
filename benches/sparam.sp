* LNA S-parameters, high and low gain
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
sp lin 6 3.3e9 3.8e9
let s21_hg = db(s_2_1)
let s11_hg = db(s_1_1)
let s22_hg = db(s_2_2)
let s12_hg = db(s_1_2)
alterparam lg_on=1
reset
sp lin 6 3.3e9 3.8e9
let s21_lg = db(s_2_1)
let s11_lg = db(s_1_1)
let s22_lg = db(s_2_2)
let s12_lg = db(s_1_2)
let step = sp1.s21_hg - s21_lg
let s21min = vecmin(sp1.s21_hg)
let s11hg = vecmax(sp1.s11_hg)
let s11lg = vecmax(s11_lg)
echo "s21_hg_min_db = $&s21min"
echo "s11_hg_max_db = $&s11hg"
echo "s11_lg_max_db = $&s11lg"

* output match and reverse isolation, figures without rows
let s22hg = vecmax(sp1.s22_hg)
let s22lg = vecmax(s22_lg)
let s12hg = vecmax(sp1.s12_hg)
let s12lg = vecmax(s12_lg)
echo "s22_hg_max_db = $&s22hg"
echo "s22_lg_max_db = $&s22lg"
echo "s12_hg_max_db = $&s12hg"
echo "s12_lg_max_db = $&s12lg"

let k = 0
while k < 6
  let g = step[k]
  echo "gain_step_db = $&g"
  let k = k + 1
end
let low = sp1.s21_hg[0]
let high = sp1.s21_hg[5]
echo "s21_hg_3p3_db = $&low"
echo "s21_hg_3p8_db = $&high"
print sp1.s21_hg s21_lg sp1.s11_hg s11_lg sp1.s22_hg s22_lg sp1.s12_hg s12_lg
.endc
.end
