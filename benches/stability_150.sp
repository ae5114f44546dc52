* LNA stability, both modes, 15 MHz to 150 GHz, with C_cb's ground loop in the core
.include benches/stability.inc
* 100 points a decade hit 150 GHz exactly from 15 MHz; the stop sits just above it
.param sweep_start=15e6 sweep_stop=150.1e9 sweep_points=100
.end
