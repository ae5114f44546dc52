* LNA stability, both modes, 10 MHz to 50 GHz, with the estimated routes
.include benches/stability.inc
.end
