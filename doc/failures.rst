Design failures
===============

Each entry is a failure met while designing, its cause and the fix. Figures name the run that
showed them. Runs marked "sweep" were made with ideal bias sources while sizing, before lna_bias
existed, and are not repeated in CI.

Tank tuned high
---------------

The first cut (Lc 3 nH, C1 0.6 pF, C2 1.9 pF) peaked at 4.0 GHz with 17 dB and gave 7.8 dB at
3.0 GHz (sweep, tt). The series C1 with a large C2 transformed 50 ohm to nearly 900 ohm, so the coil
loss set the loaded Q near 6 and the peak sat above the band. The fix was C1 equal to C2 (four
15 um units each) with Lc of 2.3 nH: 200 ohm at coll, a loaded Q near 3 and a ripple under 1 dB
over the band.

Main device compressive with a high-impedance base feed
-------------------------------------------------------

With R_b of 5 kohm, IIP3 at tt was -2.7 dBm, and biasing M_aux made it slightly worse (-2.8 dBm at
vb_aux 0.6 V, sweep). The base feed at 20 MHz, divided by beta, acts as degeneration for the
difference tone, and the second-order products it feeds back make Q1's cubic compressive and
rotate its phase. Lowering R_b to 1 kohm raised IIP3 to +1.4 dBm with M_aux off and made M_aux help
(+2.6 dBm with 19 mS, sweep). The cost is 0.3 dB of noise figure at ss_hot.

Noise figure at ss_hot
----------------------

With Lg of 4 nH, C_in of 0.9 pF and C_be of 1.0 pF, NF at ss_hot and 3.8 GHz was 4.76 dB with M_aux
on (sweep), 0.24 dB from the limit. Lg's series loss and the collector shot noise, which grows as
(f/fT,eff) squared, were the largest terms. A larger C_in (1.4 pF) allowed Lg of 3 nH, and C_be of
0.73 pF raised fT,eff, which gave 3.3 dB at ss_hot (sweep) and 2 dB more gain.

No root of the cancellation condition at 20 mS
----------------------------------------------

The Volterra analysis (make volterra, tt) found no auxiliary size at which the output IM3 vanishes,
in the diode form at cn or in the cascode-auxiliary form. Q1's IM3 at 3.5 GHz is mostly in
quadrature with the fundamental (epsilon near -0.14 + 0.29j), and M_aux adds a nearly real term, so
it can remove only the small in-phase part. In transient sweeps the diode form at 160 um kept
improving IIP3 up to about 35 mS, beyond the noise limit of 20 mS, and the cascode-auxiliary form
(160 um behind an hv cascode to coll) lowered IIP3 by 0.1 to 0.4 dB at every bias tried (sweep,
R_b of 1 and 5 kohm). The diode form is kept at gm near 20 mS. The details are in the design
description, Cancellation.

Noise contributions missing from the log
----------------------------------------

The first noise bench asked for the per-device contributions without a points-per-summary value,
so ngspice stored only the totals, and the share listing stopped with "the devices add up to 0.0 %
of the output noise" (noise, ss_hot). The second noise analysis now passes a points-per-summary
of 1.
