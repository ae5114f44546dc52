* LNA two-tone test, low gain, -20 dBm a tone
* 63.2 mV of EMF a tone is -20 dBm available from 50 ohm
.param lg_on=1 emf=63.2m
.include benches/iip3.inc
.end
