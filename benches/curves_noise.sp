* LNA noise figure from 3.0 to 4.0 GHz, high gain
.include spice/lna.sp

Vcc VCC 0 {vdd}
Iref 0 IREF 50u
Ven en_src 0 {vlogic}
Ren en_src EN 1k
Vlg lg_src 0 0
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna

* source held at 290 K at every corner; the load is not part of the figure
Vs src 0 dc 0 ac 1
Rs src RFIN 50 temp=16.85
Rl RFOUT 0 50 noisy=0

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
noise v(RFOUT) vs lin 41 3.0e9 4.0e9
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata nf.txt nf

* 3.5 GHz is point 20
let mid = nf[20]
echo "nf_hg_3p5_db = $&mid"
.endc
.end
