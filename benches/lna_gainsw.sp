* lna_gainsw: feedback branch from a to b at 3.5 GHz, low-gain mode
Vsw gate_src 0 {vlogic}
Rsw gate_src sw_gate 1k
V1 a 0 dc 0 ac 1 portnum 1 z0 50
V2 b 0 dc 0 ac 0 portnum 2 z0 50
Xdut a b sw_gate 0 0 lna_gainsw

.control
sp lin 3 3.3e9 3.7e9
* point 1 is 3.5 GHz; -y21 is the branch admittance between the ports
let d = (1 + s_1_1) * (1 + s_2_2) - s_1_2 * s_2_1
let y21 = -2 * s_2_1 / (50 * d)
let ymag = mag(y21[1]) * 1e3
echo "y_through_ms = $&ymag"
.endc
.end
