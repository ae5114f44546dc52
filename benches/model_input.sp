* Model block: input stage with its bias, ports at RFIN, base and coll
.include spice/lna.sp

Vcc VCC 0 {vdd}
Iref 0 IREF 50u
Ven en_src 0 {vlogic}
Ren en_src EN 1k
Rlg LG 0 1k
Xbias VCC 0 IREF EN LG bias_main bias_casc bias_aux sw_gate bias_en_bleed precharge bias_mute lna_bias
Xroute_main bias_main vb_main 0 bias_route
Xroute_casc bias_casc vb_casc 0 casc_route length={casc_length}
Xroute_aux bias_aux vb_aux 0 bias_route
Xroute_en_bleed bias_en_bleed en_bleed 0 bias_route
Xroute_mute bias_mute mute 0 bias_route
Xmain rf_in base emit cn coll vb_main vb_casc en_bleed mute 0 gnd_cb gnd_sn lna_main
Lcb_loop gnd_cb 0 {cb_loop}
Lsnub_loop gnd_sn 0 {snub_loop}
Xaux cn vb_aux 0 lna_aux
Xwiring rf_in base emit cn 0 0 0 lna_wiring
Xlg RFIN rf_in coil L={l_in}
Xle emit 0 coil L={l_degen}

* coll fed through Lc's own resistance and a choke, so the cascode sees its DC drop
Xfeed VCC feed coil L={l_tank}
Lchoke feed coll 1
Cbase base base_port 1u
Ccoll coll coll_port 1u
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 base_port 0 dc 0 ac 0 portnum 2 z0 50
V3 coll_port 0 dc 0 ac 0 portnum 3 z0 50

.control
sp lin 181 1e9 10e9
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata input.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
op
let idd = -i(vcc)*1e3
echo "idd_ma = $&idd"
.endc
.end
