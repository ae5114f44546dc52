* lna_tap: parallel resistance at coll with 50 ohm on rfout, 3.5 GHz
Xdut coll rfout 0 lna_tap
V1 coll 0 dc 0 ac 1 portnum 1 z0 200
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 3 3.3e9 3.7e9
* point 1 is 3.5 GHz
let zin = 200 * (1 + s_1_1) / (1 - s_1_1)
let rp = 1 / real(1 / zin[1])
echo "rp_coll_ohm = $&rp"
.endc
.end
