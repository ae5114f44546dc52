* LNA two-tone test for the model check, high gain, -40 dBm a tone
* 6.325 mV of EMF a tone is -40 dBm available from 50 ohm
.param lg_on=0 emf=6.325m
.include benches/iip3.inc
.end
