* LNA stability, both modes, 10 MHz to 50 GHz, with 500 um of route in the vb_casc feed
.include benches/stability.inc
.param casc_length=500u
.end
