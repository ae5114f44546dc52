* Model reference: whole LNA S21 over the model's frequency grid, high and low gain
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
sp lin 21 3e9 4e9
wrdata lna_hg.txt s_2_1 s_1_1
alterparam lg_on=1
reset
sp lin 21 3e9 4e9
wrdata lna_lg.txt s_2_1 s_1_1
.endc
.end
