* LNA wake-up in the second slot of EN, 500 ns on and 500 ns off, high gain, -30 dBm at 3.5 GHz
.include spice/lna.sp

Vcc VCC 0 {vdd}
Iref 0 IREF 50u
Ven en_src 0 pwl(0 0 5n 0 6n {vlogic} 505n {vlogic} 506n 0 1005n 0 1006n {vlogic})
Ren en_src EN 1k
Vlg lg_src 0 0
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
Vrf tone 0 dc 0 sin(0 20m 3.5e9 995n)
Rs tone RFIN 50
Rl RFOUT 0 50

.save v(RFOUT) v(EN)

.control
* The step is left to the truncation error so that the first slot and the off time cost little,
* and only the second slot is stored. On the wake bench at tt this moved the wake-up time by
* 0.1 ns and the gain by 0.12 dB against fixed 5 ps steps.
tran 5p 1105n 990n 100p

* uniform samples for the envelope
linearize v(RFOUT) v(EN)
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata tran.txt v(RFOUT) v(EN)
.endc
.end
