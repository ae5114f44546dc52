* LNA two-tone test for the model check, high gain, -20 dBm a tone
* 63.25 mV of EMF a tone is -20 dBm available from 50 ohm
.param lg_on=0 emf=63.25m
.include benches/iip3.inc
.end
