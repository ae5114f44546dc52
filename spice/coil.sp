* Lumped coil, Q of 10 at 3.5 GHz
* R1 is the DC resistance, coil_dc_fraction of the 3.5 GHz loss, and R2 across the winding carries
* the rest, with L1 raised so that L and Q are exact at 3.5 GHz. R2's share of the loss grows as
* f^2, so with a fraction of 0.05 Q is 10.5 at 3.3 GHz and 9.3 at 3.8 GHz (9.4 and 10.9 at 1), and
* the inductance stays within 0.2 % over the band. At 1, R2 is open and R1 is the whole loss.
.subckt coil a b L=1n
.param reactance={2*3.14159265*3.5e9*L} q_parallel={10/max(1 - coil_dc_fraction, 1e-20)}
L1 a mid {L*(1 + 1/(q_parallel*q_parallel))}
R1 mid b {coil_dc_fraction*2*3.14159265*3.5e9*L/10}
R2 a mid {reactance*(q_parallel + 1/q_parallel)}
.ends coil
