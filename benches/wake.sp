* LNA wake-up from EN, high gain, -30 dBm at 3.5 GHz
.param lg_on=0
.include benches/wake.inc
.end
