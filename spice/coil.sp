* Lumped coil, Q of 10 at 3.5 GHz
.subckt coil a b L=1n
L1 a mid {L}
R1 mid b {2*3.14159265*3.5e9*L/10}
.ends coil
