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

Low-gain S11
------------

Low-gain S11 is -4.6 to -5.6 dB over corners against the -7 dB row (sparam, every corner), and the
row stays open. A feedback branch between coll and base loads the base about gm Zbase times harder
than it loads the tank, so the gain can only drop by detuning the series-resonant input. Four
attempts were made, all with full S-parameter runs at the five corners:

1. Ends. rfout to rf_in, coll to rf_in and rfout to base all left low-gain mu under 1 near 1.2 to
   1.8 GHz for any useful step. coll to rfout gave at most 5.8 dB of step. coll to base is stable
   and was kept (sweep, ideal bias).
2. Branch sizes on coll to base. A coordinate search over M_sw width (40 to 200 um), R_f, C_f1 and
   C_f2, with the switch at either end, gave at best -4.6 dB. A linear study with an ideal complex
   branch impedance chosen per frequency gave at best -6.0 dB at tt and 3.8 GHz for a 10 dB step
   (sweep).
3. Input match. Moving Lg (2.5 to 4 nH) and C_in (0.9 to 2.4 pF) trades high-gain S11 against
   low-gain S11. The best pair held both at -6.6 and -5.5 dB, which breaks neither row less than
   the other (sweep).
4. Output tap. Transforming 50 ohm to as little as 83 ohm at coll lowers the base-to-coll gain, but
   the tank loading falls with it, so the best worst-of-both-modes S11 stayed near -6 dB over 92
   taps that keep high-gain S21 above 13.5 dB (sweep, linear model checked against the full
   simulation to 0.01 dB).

At that point we judged that meeting the row would take a second, ground-referenced switched branch
that loads the tank. Three more attempts followed (below), and the third met the row.

Low-gain stability at ff_cold
-----------------------------

With C_f1 of 0.94 pF, low-gain mu was 0.991 at 1.17 GHz at ff_cold (stability, ff_cold). The branch
closes a loop through the tank below resonance, where the collector is inductive. C_f1 of 0.73 pF
brought mu above 1 at every corner. R_f longer by 20 % did the same but cost 0.4 dB more of step at
ss_hot.

Gain step at the corners
------------------------

The step is 11.9 to 12.6 dB at typical but 9.77 dB at ss_hot and 3.8 GHz (sparam, ss_hot), under
the 10 dB row. It follows the 4.7 dB spread of high-gain S21 over corners (15.8 dB at ss_hot, 20.5
dB at ff_cold), because IREF holds Ic fixed while gm falls with temperature, and because M_sw's Ron
runs from 21 to 58 ohm. Stronger feedback lifts ss_hot but pulls low-gain mu under 1 at ff_cold
(R_f of 93 ohm gave 9.96 dB and mu 0.934, sweep). A PTAT share in Q1's bias was the planned fix, but
a study showed the spread to be process, not temperature (below). The step was met by the load
branch of the seventh low-gain attempt.

Precharge pulse
---------------

A self-timed pulse that boosted the mirror currents four times at EN lifted the gain 2.5 to 3.6 dB
above its final value while it lasted, so the wake-up time simply ended with the pulse and ss_cold
gained about 4 ns (bias sweep, ss_cold). A PMOS mirror length of 0.5 um instead cut the gate
capacitance four times and gave 22 to 34 ns with no pulse, so the pulse was dropped. A gentler
pulse came back later (precharge held too long, below).

Auxiliary replica ratio
-----------------------

Fed 94 uA, the one-finger replica set 1.70 mA in M_aux at typical instead of 1.5 mA, because M_aux's
drain sits at cn (0.66 V) and the replica's at its gate (0.49 V). The feed is 85 uA. Over corners
M_aux runs 14.5 to 22.6 times its replica as cn moves. The mismatch row on IIP3 covers tt and
ss_hot, and make mismatch-corners the other three corners.

PTAT bias for the high-gain spread
----------------------------------

To see what a bias current rising with temperature would buy, IREF was scaled by T/300 K at each
corner in copies of the sparam deck (a fully PTAT current, the upper bound of any PTAT share). With
the two-branch low-gain network, S21 at ss_hot rose from 13.25 to 13.76 dB and at ff_cold fell from
17.69 to 17.16 dB, and the step moved by 0.1 dB (sparam study, schematic). The spread comes from the
MIM and HBT corners, not from gm, so no PTAT loop was built.

Low-gain S11, fifth attempt: one branch with the whole input network
--------------------------------------------------------------------

With only the coll-to-base branch, Lg (2.4 to 4 nH), Le (0.2 to 0.4 nH), C_in, C_be, the tap, Lc
and the branch's four sizes were searched together, scoring the worst margin over S11 in both
modes, the step window and S21 over 12.5 dB at all five corners and six frequencies, with the
drawn leaves' wiring added as lumped capacitors. The best of about 60 points left low-gain S11 at
-5.2 dB (ss_cold) with the step at 8.1 to 11.3 dB (sparam study). Lg of 2 nH with Le of 0.3 to
0.5 nH, which gave -7.7 to -8.0 dB at typical in a linear study, lets the step fall under 10 dB at
ss_hot and ff_hot. The input match alone can't hold both rows at every corner.

Low-gain S11, sixth and seventh attempts: a load branch on the tank
--------------------------------------------------------------------

A second branch, C_t, R_t and an hv NMOS M_t from coll to GND under the same gate, takes part of
the step without touching the input. A random search from the first cut's sizes found margins of
0.2 dB and then, with Lc and the tap unit free, 0.82 dB on every sparam row at the five corners
(sparam study, schematic), at a cost of 3 dB of high-gain S21 at typical. Drawn and extracted, the
core lost 1.1 dB of S21 at 3.8 GHz and the step fell to 9.3 dB at ss_hot, because the leaves added
about 70 fF to coll and rfout and 50 fF to the base (sparam, extracted). Searching again with those
capacitances added as lumped elements, and then redrawing the leaves at the new sizes, gave the
design as built, with margins of 0.77 dB or more (sparam, extracted).

Latch-up spacing in the gain switch
-----------------------------------

After C_t grew from 19 to 23 um, the far fingers of M_sw sat more than 20 um from the leaf's one
substrate tap and the kit deck reported LU.b (signoff run on lna_gainsw). A second tap along M_sw's
ground rail fixed it.

Precharge held too long
-----------------------

The first wake precharge tripled the mirror currents until a 50 kohm, 0.5 pF timer tripped a NOR.
At ss_cold the pulse lasted 35 ns, the gain sat 1.8 dB over its final value while it did, and the
wake-up grew from 41.8 to 49.5 ns (wake, ss_cold, schematic). Doubling instead of tripling and a
17 kohm timer ended it near 25 ns, but the last 1 dB still took 44 ns. Turning off self-heating
changed that by under 1 ns, so the tail was not thermal. It was C_f2 charging through the 10 kohm
source hold of the feedback switch, about 60 uA through R_b at first. With that hold at 3 kohm the
wake-up was 34.5 ns (wake, ss_cold, study). The fix was two minimum hv NMOS in lna_gainsw that hold
both channel ends at 0 V during the precharge pulse, which gave 22.8 ns (wake, ss_cold, schematic).

Model wake-up with one settling term
------------------------------------

The model's first wake-up form was a delay, a rise and one exponential settling term, fitted to the
transistors' envelope. It matched tt and the fast corners within 1 % of the wake-up time, but at
ss_hot and ss_cold the envelope overshoots (by 0.9 dB in high gain and 2.3 dB in low gain) and then
dips under its final value, which one term cannot follow. The model's wake-up was then 14 % long
at ss_cold and ss_hot in high gain and 21 % short at ss_cold in low gain, with envelope errors up to
1.9 dB (wake and wake_lg envelopes of the last sign-off run, extracted, fitted offline). A second
settling term of either sign, with both amplitudes fitted by least squares for each pair of settling
times, brought every corner within 3.4 % and 0.83 dB in the same offline fit.

Bypass, first attempt: series switches in the amplifier's path
---------------------------------------------------------------

The plan put 400 um hv NMOS switches in series with the amplifier's input (M_in, after Lg) and
output (M_out, after the tap), with a tee from RFIN to RFOUT. The bypass lost 3.2 dB at tt and
4.5 dB at ss_hot, but high-gain S21 fell from 15.2 to 12.8 dB at tt and from 13.5 to 10.2 dB at
ss_hot (make bypass-study, 2 um fingers). M_in's on-resistance and junction capacitance sit in the
series-resonant input and M_out's on-resistance in series with the load. With 10 um fingers the
high-gain loss was 1.8 dB larger, and a shared gate node for M_in and M_out coupled the output back
to the input through the two gates and left 0.8 dB of gain. Every switch now gets narrow fingers and
its own gate resistor.

Bypass, second attempt: the amplifier off but not isolated
----------------------------------------------------------

A tee at the pins alone costs high gain 0.1 to 0.4 dB, but with the amplifier off its input is the
series resonance of Lg, C_in and C_be, 9.5 - j20 ohm at 3.5 GHz, and its output shows the tank's
loss through the tap, so the bypass lost 14.5 dB at tt with S11 at -3.0 dB. A shunt switch from
rf_in to GND in bypass turns Lg into a shunt inductor at RFIN and brought the bypass S11 to -15 dB
and the loss to 10.4 dB, at 0.3 dB of high-gain S21. A switched branch from coll to base, which
uses the input and output networks as the bypass's matching, lost 9.2 dB and took 1.7 dB of
high-gain S21 (make bypass-study, tt).

Bypass, third attempt: shunt switch at the input, series switch at the output
------------------------------------------------------------------------------

The shunt switch at rf_in with a 400 um M_out and the tee behind a 35 um MIM gave a bypass of
5.2 dB at tt and 7.4 dB at ss_hot with S11 at -14 dB, and left high-gain S21 at 14.0 dB at tt and
11.7 dB at ss_hot, under the specification's 12 dB (make bypass-study). A 3 dB bypass is therefore
out of reach with the kit's hv NMOS at every placement tried while the high-gain rows hold, short of
a new co-design of the input network, tap and Lc. The bypass mode was not built.

Input mute as wide as its on-resistance wanted
----------------------------------------------

The plan sized M_mute at 160 um for about 33 ohm at ss_hot. Under +10 dBm it protected well (peak
Vce 0.84 V, Q1 reversed by 0.39 V, off_cw, ss_hot), but its 72 fF at rf_in moved the noise match,
and NF rose from 3.84 to 4.36 dB at ss_hot (320 um: 5.0 dB). An ideal 75 fF capacitor at rf_in cost
almost as much, so the loss is the capacitance, not the channel. The fix was to size the device on
the stress rows instead: 80 um still holds Vce at 1.12 V and Q1's reverse Vbe at 0.63 V at ss_hot
(sparam, noise and off_cw with M_mute as a kit device in a copy of the netlist).

Input mute, NF not recovered by retuning
----------------------------------------

Three attempts to win back the NF that M_mute costs, each at five corners (sparam and noise,
extracted core with the mute in a copy of the netlist). Retuning Lg alone with 120 um (2.85, 3.0 and
3.15 nH) gave 4.09 dB at best at ss_hot, with high-gain S11 at ff_hot then at -7.67 dB. With 80 um,
Lg of 3.0 nH gave 4.02 dB with both S11 rows at their old margins. Feeding M_mute's gate through a
resistor, which the review suggested for large signals, cut its off capacitance by 18 % but doubled
its loss (single device, ss, 85 C), so it was not used. The mute's NF cost stays, about 0.2 dB at
ss_hot, and the NF margin is smaller than before the mute (design description, Input mute).

Base stopper for Q2 too noisy
-----------------------------

A 50 ohm rppd between C_cb and Q2's bases kept mu above 1 up to 100 GHz with 40 pH in C_cb's loop
(study, ff_cold), but took 9.3 % of the output noise power, and NF at tt went from 3.16 to 3.57 dB
(noise, tt, extracted). At 3.5 GHz cn is held low by C_ac and M_aux, so a noise voltage at Q2's base
drives a current into the tank almost unattenuated. C_cb went back onto the bases directly, and the
risk above 50 GHz is listed in the design review (DR-38).

Substrate rings and new devices in lna_main
-------------------------------------------

Contacting the HBT rings and adding C_cb, R_feed and M_mute met these layout faults, each found by
the kit's DRC, LVS or the new tie check and mended in the script:

- Q2's bases floated (LVS: 3 devices against 2), because erasing Metal2 for the notch in the cn
  sheet also removed the Metal2 of the via1 already painted on the base islands. The vias are now
  painted after the notch.
- V1.c at M_mute's source vias. Magic's hv NMOS ends its strips' Metal1 nearer the middle on the
  gate-contact side, so via1 there now starts 4.75 um from the middle.
- M1.b, a 0.11 um gap between the ground strap and M_bl's tap, closed by raising the joining Metal1.
- LU.b in lna_gainsw: M_t's far fingers were about 30 um from a tap. The kit deck passes this,
  because it counts an uncontacted p+ region as a tie. A third tap along M_t's rail fixed it.
- lna_aux placed every finger twice when rebuilt over its earlier .mag. Each script now deletes its
  own output first.
- Magic's cap_cmim generator stops at 30 um and silently drew C_cb 30 x 30. It takes wmax and lmax.
- Magic's p+ contact type on the 0.5 um ring put cuts flush with the Activ edges. The cuts are now
  drawn by KLayout on the PCell's GDS.

Gain lower on the redrawn lna_main
----------------------------------

After the rings were contacted and C_cb, R_feed and M_mute drawn, high-gain S21 at tt was 14.7 dB
against 15.1 dB in the study with the same mute as a kit device on the earlier layout (sparam, tt,
extracted), and Lc was first cut from 2.05 to 1.95 nH to hold the band minimum at ss_hot
(12.70 to 13.03 dB). The extra wiring capacitance was not the cause. Restoring the earlier layout's
values at coll, cn, base and rf_in in a copy of the extracted netlist moved the band minimum by
0.12 dB at most (sparam, tt). The cause was C_cb. Before the repair Q2's bases sat directly on
lna_bias's 5 pF of vb_casc decoupling, and C_cb's 1.45 pF left them 31 ohm above ground. Seen
from cn, a capacitive base looks like a resistance of about 1/(2 pi fT C) in series with Q2's
emitter, so more of Q1's signal current went into cn's capacitance. With C_cb replaced by an ideal
1 nF the band minimum at ss_hot rose from 13.03 to 13.63 dB and NF fell from 4.11 to 4.04 dB; an
ideal 3 pF gave 13.29 dB and 6 pF 13.45 dB (sparam and noise, ss_hot, copies of the extracted
netlist). C_cb is now a 46 x 70 um MIM (4.8 pF), which gave 13.43 dB and 4.05 dB.

Cascode decoupling split lost with the larger C_cb
--------------------------------------------------

With C_cb at 4.8 pF and lna_bias unchanged, vb_casc's decoupling was no longer split in the
divider's ratio, so on a supply ramp with EN low it followed VCC at 0.39 instead of 0.65. Q2's
peak Vce rose to 1.62 V at ff_cold (powerup), over the card's 1.6 V. C_casc_top is now two 56 um
MIMs (9.5 pF) to VCC against 5.1 pF to GND, and the peak is back to 1.29 V (powerup, ff_cold).

Wake-up fit misses an overshoot just over 1 dB
----------------------------------------------

At ss_hot the transistors' high-gain envelope rises in about 5 ns, overshoots by 1.1 dB near 25 ns,
dips 0.58 dB under its final value at 34 ns and recovers with a 15 ns time constant (wake, ss_hot,
extracted). The model's form, a one-pole rise times two exponential settling terms, cannot make a
bump that rises and falls again, so the least-squares fit peaked at 0.78 dB. Its 1 dB wake-up time
was then the end of the rise, 21.0 ns, against the transistors' 26.3 ns, a fit residual of 20 %
(model_dynamics, ss_hot). A wider grid of rise times only traded two large terms of opposite sign
against each other. The form is now a two-pole rise, a bump x/T exp(1 - x/T) and one exponential
term, and of the 400 best least-squares candidates the first whose 1 dB time lies within 2 % of
the transistors' is taken. On the same envelope this gives 25.9 ns, and the largest envelope
error after the -6 dB point is 0.88 dB (offline fit of the wake run at ss_hot).

Margins after the repairs: coils retuned
----------------------------------------

With C_cb at 4.8 pF the high-gain S21 came back, but at five corners no choice of the three coils
restored every margin of the drawn core before the repairs (S21 13.45 dB, S11 -7.99 and -8.32 dB,
step 10.76 to 13.22 dB). A grid of Lg 2.85 to 3.3 nH, Lc 1.90 to 2.03 nH and Le 0.32 to 0.40 nH
(sparam, five corners, extracted core, bias as schematic) showed the trade. A larger Lg centres
the high-gain input match but moves the low-gain one off at ss_cold. A smaller Lc lifts the band
edge at ss_hot but widens the step at ff_hot, and a smaller Le raises gain but costs both S11 rows.
Some points on the grid:

.. list-table::
   :header-rows: 1

   * - Lg, Lc, Le (nH)
     - S21 min (dB)
     - S11 HG max (dB)
     - S11 LG max (dB)
     - step (dB)
   * - 3.0, 1.95, 0.36
     - 13.43
     - -7.96
     - -8.29
     - 10.46 to 13.17
   * - 3.0, 1.97, 0.36
     - 13.37
     - -7.99
     - -8.31
     - 10.57 to 13.18
   * - 3.0, 2.0, 0.36
     - 13.27
     - -8.03
     - -8.34
     - 10.68 to 13.18
   * - 3.15, 1.95, 0.32
     - 13.69
     - -8.24
     - -7.40
     - 10.81 to 13.58
   * - 3.3, 1.95, 0.36
     - 13.30
     - -9.34
     - -7.16
     - 10.68 to 13.43

Lc of 1.97 nH was kept. It leaves S21 0.08 dB and the low end of the step 0.19 dB under their
earlier margins, and both S11 rows at them. The step's spread comes from the high-gain tilt at
ff_hot (13.8 dB at 3.3 GHz, 15.4 dB at 3.8 GHz), which the coils alone cannot flatten.

High-gain IIP3 after the larger C_cb
------------------------------------

With C_cb at 4.8 pF the high-gain gain rose and the IIP3 at ss_cold fell from +0.68 to +0.60 dBm,
under the +0.71 dBm it had before the repairs (iip3_hg, ss_cold, extracted). More current in M_aux
was tried first. With the auxiliary mirror at 15 to 19 units instead of 17, IIP3 moved by about
0.03 dB a unit at ss_cold and ss_hot (+0.54 to +0.65 dBm at ss_cold, +0.62 to +0.72 dBm at ss_hot)
and the gain fell by the same amount (iip3_hg in copies of the netlist, ss_cold and ss_hot). That
is too little to matter, so the mirror stayed at 17 units. M_aux earns only about 1 dB of the IIP3
today, and raising its share needs the second-harmonic termination at the emitter, not more bias.

Cascode base slow at wake-up
----------------------------

vb_casc waits at 0.65 VCC while disabled and carries 14.6 pF once C_cb grew and the decoupling was
split to VCC. Through R_casc alone it settled with an 11.5 ns time constant at tt and 14 ns at
ss_cold, and at ss_cold cn followed it down until Q1's Vce was 0.33 V 30 ns after EN, after the
gain was already within 1 dB (copy of the wake deck with the cascode nodes saved, extracted). The
fix was a wide hv PMOS from VCC to vb_casc, on for the precharge pulse. With 40 um vb_casc was still
20 to 30 mV short when the pulse ended at ff_hot, so it is 80 um, with an 8/4 um inverter to drive
it. The least Vce after the 1 dB time is now 0.434 V (wake, ss_cold).

Q2 unstable near 100 GHz with a short ground for C_cb
-----------------------------------------------------

With C_cb on a ground of its own beside its lead and the loop in the core, mu fell under 1 between
85 and 150 GHz for any loop inductance from 5 pH up, 0.9895 at 86 GHz with 20 pH at tt (stability_150
on a copy of the core, five corners). No ground we could draw is that short, so the loop needs
damping.

The first damper was a resistor in series with C_cb's ground. 8 ohm left mu at 0.9995 at ff_cold
with 20 pH, 12 ohm held it at 1, but the resistor's noise cost 0.08 and 0.11 dB of NF at ss_hot
(noise, copy of the core), past the margin NF had. The second was a snubber from the base hub to a
ground of its own, with ideal elements in a copy of the core. 7 ohm and 0.6 pF held mu at 1 at
every corner for C_cb loops of 20 to 60 pH as long as the snubber's own loop stayed at 10 pH, and
cost nothing in band. We drew it as two halves, an rsil of 13 ohm and a 0.3 pF MIM on each side of
the lead, returned through a TopMetal2 strap from the MIMs' centres to a port over the lead, and
put 10 pH in the core for that return. It passed stability_150 at every corner, but with only
1.0002 above 10 GHz at ff_cold, and a review of the repair showed that it was tuned to the assumed
C_cb loop: 10 or 20 pH in C_cb's loop instead of 40 pH gave 0.9998 and 0.99997 at ff_cold, and
15 pH in the snubbers' return gave 0.999. The strap's port also sat over the lead, where the macro
could not drop a ground into it. A sweep with ideal snubber elements over C_cb loops of 10 to
80 pH found that only a return near 5 pH with 4 to 6 ohm held every case. The snubbers are now
10 ohm each, and a TopMetal2 sheet over both MIMs brings the return back to a port beside the lead
at the MIMs' inner edge, over the bottom plate's current. With 5 or 7.5 pH in that return the least
mu above 10 GHz is 1.0001 or more for C_cb loops of 10 to 80 pH at every corner (stability_150,
extracted).

Margins after the cascode base's ground loops
---------------------------------------------

With 40 pH in C_cb's loop and the snubbers across it the base's reactance at 3.5 GHz fell a little
and the high-gain gain rose by up to 0.08 dB, which moved the other binding rows by hundredths of a
dB: at Lc 1.97 nH high-gain S11 went to -7.98 dB and low-gain S11 to -8.30 dB, against -7.99 and
-8.31 dB before. A grid of 60 coil settings (Lg 2.99 to 3.01 nH, Lc 1.965 to 1.985 nH, Le 0.361 to
0.364 nH, sparam at the five corners) found none that kept every earlier figure at once; the closest
missed by 0.008 dB. We took Lc 1.98 nH. S21 (13.38 dB), NF (4.05 dB) and both S11 rows (-7.99 and
-8.31 dB) are at or past their earlier worst-corner figures to two decimals, and the low end of the
gain step rose from 10.57 to 10.64 dB. The high end of the step rose from 13.18 to 13.21 dB at
ff_cold, and the high-gain IIP3 at ss_cold fell from +0.60 to +0.58 dBm (sparam, noise, iip3_hg at
the five corners, extracted). Both are misses against the earlier figures, by 0.03 and 0.02 dB.

Gain step at the crossing of slow transistors and best-case passives
--------------------------------------------------------------------

With slow MOS and HBTs against best-case resistors and capacitors at 1.35 V and 85 C
(ss_hot_bcs_rc), the step was 9.99 dB at 3.3 GHz, 10.57 dB at 3.4 GHz and 11.66 dB at 3.8 GHz
(sparam, extracted). The low MIM values tune the input and the tank high, so at the bottom of the
band high-gain S21 falls faster than the more heavily loaded low-gain S21, and slow HBTs at 85 C
take high-gain S21 to its lowest. No run had paired the two. The sign-off corners move every
library together, and make crossings swapped the HBTs together with the passives, so its passive
crossing at ss_hot had fast HBTs and gave 10.26 dB. That corner is now part of the sign-off, and
make crossings keeps the MOS and HBTs together against the resistors and capacitors.

Over the five corners and the four passive crossings the step ran from 9.99 to 13.21 dB (ff_cold,
3.8 GHz), so the 4 dB window had 0.78 dB to spare and the fix had to move both ends up together.
We scaled one low-gain part at a time in lna_gainsw's extracted netlist, keeping its wiring, and
ran sparam at those nine corners:

.. list-table::
   :header-rows: 1

   * - Part
     - Step, least to greatest (dB)
     - Low-gain S11, worst (dB)
   * - as drawn
     - 9.99 to 13.21
     - -7.89
   * - R_t 1.5 times as wide
     - 10.17 to 13.54
     - -8.54
   * - R_f 1.25 times as wide
     - 10.27 to 13.78
     - -7.48
   * - C_f1 at 1.2 times its area
     - 10.30 to 13.49
     - -7.69
   * - C_f2 at 1.2 times its area
     - 10.24 to 13.47
     - -7.66
   * - C_t at 1.6 times its area
     - 10.35 to 13.55
     - -7.98

Wider resistors lift the top end about twice as much as the bottom, and larger feedback capacitors
cost low-gain S11. C_t lifts both ends alike and leaves S11 alone, so the first attempt took it
from 23 to 30 um (0.8 to 1.35 pF), the largest MIM that Magic's generator draws. Drawn and
extracted, the step is 10.41 to 13.56 dB over the six sign-off corners (sparam), with 0.41 and
0.44 dB to the two limits, and the row is met. Low-gain S11 improved to -8.34 dB (ss_cold). The
larger plate adds capacitance at coll in high gain too, which tunes the tank a little lower.
High-gain S21 at ss_hot fell from 13.38 to 13.31 dB while at ss_hot_bcs_rc it rose from 13.15 to
13.20 dB, and high-gain IIP3 at ss_cold fell from +0.58 to +0.56 dBm (iip3_hg). Both open model
checks moved by under a tenth (model_check_im3_m20 22.8 dB and model_check_im3_m40 3.48 dB at
ff_hot, against 23.3 and 3.60 dB).
