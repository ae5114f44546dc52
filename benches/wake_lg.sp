* LNA wake-up from EN, low gain, -30 dBm at 3.5 GHz
.param lg_on=1
.include benches/wake.inc
.end
