* LNA stability, both modes; the deck may move the sweep's ends and density
.include spice/lna.sp

.param lg_on=0
.param sweep_start=10e6 sweep_stop=50e9 sweep_points=50
.csparam sweep_start={sweep_start}
.csparam sweep_stop={sweep_stop}
.csparam sweep_points={sweep_points}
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
sp dec $&sweep_points $&sweep_start $&sweep_stop
wrdata sp_hg.txt s_1_1 s_1_2 s_2_1 s_2_2
alterparam lg_on=1
reset
sp dec $&sweep_points $&sweep_start $&sweep_stop
wrdata sp_lg.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
