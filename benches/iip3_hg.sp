* LNA two-tone test, high gain, -30 dBm a tone
* 20 mV of EMF a tone is -30 dBm available from 50 ohm
.param lg_on=0 emf=20m
.include benches/iip3.inc
.end
