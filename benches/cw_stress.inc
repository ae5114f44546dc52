* Stress vectors of Q1, Q2, M_aux and the RF path's hv NMOS, for the deck's own measures
.save v(xdut.rf_in) v(xdut.mute) v(xdut.emit) v(xdut.coll) v(xdut.xcore.base) v(xdut.xcore.cn)
+ v(xdut.xcore.xaux.gate) v(xdut.vb_aux) v(xdut.precharge) v(xdut.xcore.xgainsw.drain)
+ v(xdut.xcore.xgainsw.source) v(xdut.xcore.xgainsw.gate) v(xdut.xcore.xgainsw.load_drain)

.control
* a deck that linearizes leaves another plot current
setplot tran1
define vmax(a, b) (a + b + abs(a - b))/2

* HBTs
let vce_q1 = v(xdut.xcore.cn) - v(xdut.emit)
let vce_q2 = v(xdut.coll) - v(xdut.xcore.cn)
let vbe_reverse = v(xdut.emit) - v(xdut.xcore.base)

* M_aux, every terminal pair, and vb_aux behind its gate resistor
let lv_drain = v(xdut.xcore.cn)
let lv_gate = v(xdut.xcore.xaux.gate)
let lv_terminal = vmax(vmax(abs(lv_drain), abs(lv_gate)), vmax(abs(lv_drain - lv_gate), abs(v(xdut.vb_aux))))

* M_mute, M_sw, M_t and the two precharge switches, every terminal pair, bodies at GND
let hv_drain = v(xdut.xcore.xgainsw.drain)
let hv_source = v(xdut.xcore.xgainsw.source)
let hv_gate = v(xdut.xcore.xgainsw.gate)
let hv_load = v(xdut.xcore.xgainsw.load_drain)
let hv_precharge = v(xdut.precharge)
let hv_mute = vmax(vmax(abs(v(xdut.rf_in)), abs(v(xdut.mute))), abs(v(xdut.mute) - v(xdut.rf_in)))
let hv_switch = vmax(vmax(abs(hv_drain - hv_source), abs(hv_gate - hv_drain)), abs(hv_gate - hv_source))
let hv_to_body = vmax(vmax(abs(hv_drain), abs(hv_source)), vmax(abs(hv_gate), abs(hv_load)))
let hv_pulldown = vmax(vmax(abs(hv_precharge - hv_drain), abs(hv_precharge - hv_source)), abs(hv_precharge))
let hv_terminal = vmax(vmax(hv_mute, hv_switch), vmax(vmax(hv_to_body, abs(hv_gate - hv_load)), hv_pulldown))
.endc
