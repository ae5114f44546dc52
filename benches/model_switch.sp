* Model block: gain switch, high and low gain, ports at its coll and base ends
.include spice/lna.sp

.param lg_on=0
Vgate sw_gate 0 {lg_on*vdd}
Xgainsw a b sw_gate 0 0 lna_gainsw
Ca a a_port 1u
Cb b b_port 1u
V1 a_port 0 dc 0 ac 1 portnum 1 z0 50
V2 b_port 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
sp lin 181 1e9 10e9
wrdata switch_hg.txt s_1_1 s_1_2 s_2_1 s_2_2
alterparam lg_on=1
reset
sp lin 181 1e9 10e9
wrdata switch_lg.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
