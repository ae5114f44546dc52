* Model block: tank and tap, ports at coll and RFOUT
.include spice/lna.sp

Vcc VCC 0 {vdd}
Xlc VCC coll coil L={l_tank}
Xtap coll RFOUT 0 lna_tap
Xwiring 0 0 0 0 coll RFOUT 0 lna_wiring
Ccoll coll coll_port 1u
V1 coll_port 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 181 1e9 10e9
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata load.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
