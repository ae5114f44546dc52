* Lumped coil, Q of 10 at 3.5 GHz
* The series resistor R1 is the coil's DC resistance, coil_dc_fraction of the 3.5 GHz loss, and R2
* across the winding carries the rest. L1 is raised so that the coil has exactly its L and a Q of
* 10 at 3.5 GHz. Away from 3.5 GHz the loss in R2 scales with f^2 against the old model's flat
* series R, so Q is a little higher below the band centre and lower above it (10.6 and 9.3 at 3.3
* and 3.8 GHz with a fraction of 0.05, against 9.4 and 10.9 with 1), and the inductance stays
* within 0.2 % over the band. A fraction of 1 leaves R2 open and gives the plain series model.
.subckt coil a b L=1n
.param reactance={2*3.14159265*3.5e9*L} q_parallel={10/max(1 - coil_dc_fraction, 1e-20)}
L1 a mid {L*(1 + 1/(q_parallel*q_parallel))}
R1 mid b {coil_dc_fraction*2*3.14159265*3.5e9*L/10}
R2 a mid {reactance*(q_parallel + 1/q_parallel)}
.ends coil
