LNA design
==========

The amplifier is a single-ended npn13G2 cascode with inductive emitter degeneration, tuned at the
collector and tapped down to 50 ohm by two MIM capacitors. An sg13_lv NMOS at the cascode node
(M_aux) takes part of the third-order intermodulation out. Two switched branches give the low-gain
mode, one feeding the collector back to the base and one loading the tank. A gated current-mirror
bias generator sets every bias from the 50 uA reference and precharges its decoupling at wake-up.
The three coils are lumped models with a Q of 10 outside the core, and the four core leaves are
drawn and simulated extracted.

.. code-block:: text

    RFIN -- Lg -- rf_in --| C_in |-- base -- Q1 -- cn -- Q2 -- coll --| C1 |-- rfout -- RFOUT
                                      |       |      |     |     |                |
                                    C_be    emit   M_aux vb_casc Lc to VCC     C2 to GND
                                      |       |
                                    emit    Le to GND
    coll --| C_f1 |-- R_f -- M_sw --| C_f2 |-- base          low gain: feedback branch
    coll --| C_t |-- R_t -- M_t -- GND                       low gain: load branch
    rf_in -- M_mute -- GND                                    disabled: input mute
    lna_bias: IREF, EN, LG -> vb_main, vb_casc, vb_aux, sw_gate, en_bleed, precharge, mute

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Kind
     - Contents
     - Ports
   * - lna
     - SPICE
     - lna_core, lna_bias, three coils (Lg 3.0 nH, Le 0.36 nH, Lc 1.97 nH)
     - RFIN RFOUT VCC GND EN LG IREF
   * - lna_core
     - SPICE
     - the four drawn leaves and estimated loads for the wiring between them
     - rf_in emit coll rfout vb_main vb_casc vb_aux sw_gate precharge en_bleed GND
   * - lna_main
     - xschem, drawn
     - Q1 (2 x Nx=10), Q2 (2 x Nx=10), C_in, C_be, R_b, cn bleed
     - rf_in base emit cn coll vb_main vb_casc en_bleed GND
   * - lna_aux
     - xschem, drawn
     - M_aux (160/0.13 um, 16 fingers), C_ac, R_g
     - cn vb_aux GND
   * - lna_gainsw
     - xschem, drawn
     - feedback branch C_f1, R_f, M_sw, C_f2; load branch C_t, R_t, M_t; channel and gate rhigh;
       precharge switches M_pd, M_ps
     - a b sw_gate precharge GND
   * - lna_tap
     - xschem, drawn
     - C1 and C2, four 14.4 um cap_cmim units each
     - coll rfout GND
   * - lna_bias
     - xschem
     - reference mirror, HBT and NMOS replicas, vb_casc switch and divider, turn-off clamp, wake
       precharge, EN and LG logic
     - VCC GND IREF EN LG vb_main vb_casc vb_aux sw_gate en_bleed precharge
   * - coil
     - SPICE
     - L and Q of 10 at 3.5 GHz, its DC resistance a set fraction of that loss (Coil DC resistance)
     - a b, parameter L

Operating point
---------------

Q1 runs from a one-emitter replica fed 0.33 mA by the PMOS mirror. The replica's base resistor
is 20 times R_b, so both see the same base-current drop. The replica's emitter is on ground while
Q1's returns through Le, whose series resistance drops about 5 mV, so Q1 draws 5.73 mA at typical
rather than 20 times the replica (5.36 to 6.08 mA over the corners, emitter current through Le,
op study, extracted).
M_aux is biased by a one-finger replica fed 85 uA. It draws about 1.55 mA at typical, more than 16
times the replica, because its drain sits at cn (0.66 V) while the replica's sits at its gate
(0.49 V). The cascode base is VCC through an hv PMOS and a 470 ohm filter, so Vce1 is VCC - Vbe2,
0.45 V at ss_cold and 0.74 to 0.86 V at the fast corners (op, every corner). The whole amplifier
draws 7.8 mA, 11.7 mW at typical (op and wake, tt).

The mirror is built of 5/0.5 um units (ten in the diode, 66 for the main replica, 17 for the
auxiliary one), which the layout will place as separate devices. In the schematic each group is
one instance with m units. The kit's hv PMOS mismatch draws a threshold shift of 4.5 mV and a
mobility factor of 0.4 % over the square root of the gate area in um^2 times m, so one draw stands
for the group's average there. Its width and length terms (3 nm each) are drawn once per instance
and are not averaged. On a 0.5 um length the 3 nm is a 0.6 % current error for the whole group,
where 66 or 17 separate units would average it to 0.07 % and 0.15 %. The two groups' draws are
independent, so the auxiliary-to-main ratio carries about 0.85 % from the length term in our
samples against 0.16 % with separate units, and the mismatch samples are pessimistic on that ratio.
The 93 separate units had doubled the time of every transient bench (wake at tt, 183 s against
94 s).
At ss_cold the main copy has 0.45 V across it against 0.88 V on the diode, and it still copies
within 2.6 % (0.6 % at typical, 1.1 % at ff_hot). The auxiliary copy, whose drain sits near the
diode's, is within 1.1 %, so the auxiliary-to-main ratio moves by 0.6 % over those corners (op with
a current probe in each copy, schematic). We did not lengthen the mirror, because a longer
channel slows the mirror gate at wake-up, and this ratio error is small next to the spread of
M_aux's own current with cn.

Coil DC resistance
~~~~~~~~~~~~~~~~~~

The replica in lna_bias has its emitter on ground, so the DC drop across Le comes off Q1's Vbe
and sets part of its current, and the drop across Lc comes off the cascode's headroom. A real
coil's DC resistance is far below its loss at 3.5 GHz, so the coil model keeps the two apart. Its
series resistor is coil_dc_fraction times the 3.5 GHz loss (2 pi f L / 10), a resistor across the
winding carries the rest, and the winding is raised so that each coil has exactly its inductance
and a Q of 10 at 3.5 GHz. The loss across the winding grows with the square of frequency. With a
fraction of 0.05, Q is 10.5 at 3.3 GHz and 9.3 at 3.8 GHz, against 9.4 and 10.9 with the whole
loss in series, and the inductance stays within 0.2 % over the band.

The sign-off runs at a fraction of 1, the whole loss in series (0.79 ohm in Le, 4.3 ohm in Lc), and
every other figure in this description is from that end. The other end is 0.05. Wire-wound 0402
and 0603 coils of 0.8 to 3.3 nH have 25 to 45 mohm at most (Coilcraft, 0402DC (1005) Ceramic Chip
Inductors and Chip Inductors 0603CS (1608), electrical specifications). That is under 1 % of the
3.5 GHz loss of Lg and Lc, and 3 to 6 % for a part near Le's 0.36 nH. Le is the coil that sets Q1's
current, and below 5 % its drop at 6 mA is under 0.25 mV, so a lower fraction changes nothing
that matters. Any deck bench takes the other end with ``--at coil_dc_fraction=0.05``, because
signoff sim appends the setting after the deck's own parameters. The model's command benches keep
the value in the netlist.

make coil-dc runs sparam, noise, iip3_hg, op, wake, off and off_cw at the five corners at both ends,
with a settled transient for Q1's emitter current and the 3.5 GHz points of the datasheet curves
(extracted, lna_bias as a schematic, 57 CPU minutes for both ends on the final core). Every row
of those benches holds at 0.05, but stability in low gain fails there (mu below 1 below the band).
The figures that move are below, worst over the corners unless a range is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fraction 1 (sign-off)
     - Fraction 0.05
   * - Q1 emitter current
     - 5.36 to 6.08 mA (5.73 mA at tt)
     - 5.91 to 6.72 mA (6.31 mA at tt)
   * - DC drop across Lc
     - 28 to 35 mV
     - 1.5 to 1.9 mV
   * - Power, high gain, tt (wake)
     - 11.7 mW
     - 12.5 mW
   * - High-gain S21, band minimum
     - 13.31 dB (ss_hot)
     - 13.11 dB (ss_hot)
   * - High-gain S21 at 3.5 GHz
     - 14.36 to 16.42 dB
     - 14.59 to 16.81 dB
   * - High-gain NF, band maximum
     - 4.05 dB (ss_hot)
     - 4.15 dB (ss_hot)
   * - High-gain NF at 3.5 GHz
     - 2.22 to 3.81 dB
     - 2.17 to 3.77 dB
   * - High-gain S11 / low-gain S11
     - -8.01 dB (ff_hot) / -8.34 dB (ss_cold)
     - -8.10 dB (ff_hot) / -8.62 dB (ss_cold)
   * - Gain step
     - 10.90 dB (ss_hot) to 13.56 dB (ff_cold)
     - 10.77 dB (ss_hot) to 13.43 dB (ff_cold)
   * - High-gain IIP3
     - +0.56 dBm (ss_cold)
     - +0.81 dBm (ss_hot)
   * - Highest DC Vce / peak Vce, two tones
     - 0.873 V (ss_cold) / 1.13 V (ff_cold)
     - 0.903 V (ss_cold) / 1.18 V (ff_cold)

Q1's current rises by 6 to 16 % at the small end. At 3.5 GHz, where both ends have the same coil
impedance, this raises S21 by 0.23 to 0.39 dB and lowers NF by 0.03 to 0.06 dB. The band-edge
figures also carry the steeper loss of the small end at 3.8 GHz, which is why S21 at ss_hot falls
by 0.20 dB and NF rises by 0.09 dB there. A real coil's Q still rises over this band, so the small
end is pessimistic at 3.8 GHz. The other rows move by a few mV or not at all. The tightest margins
at 0.05 are the top of the gain step at ff_cold (0.57 dB), NF at ss_hot (0.86 dB) and high-gain S11
at ff_hot (1.10 dB), against 0.44, 0.95 and 1.01 dB at the sign-off end. A replica that sees Le's drop as Q1
does would take the coil out of the bias, but no row needs it.

Input match and noise
---------------------

The real part of the input impedance is about 2 pi fT,eff Le. C_be (0.75 pF) and Le (0.36 nH) set
it together with rb, re and the coil losses, and C_in (0.9 pF) with Lg (3.0 nH, with M_mute's 36 fF at rf_in) tunes the
series resonance. These four, the tap, Lc and both low-gain branches were chosen together for S11 in both
modes, the step and high-gain S21 at all five corners (see Low gain). Le is larger than the plan's
0.35 nH, which costs collector shot noise. The noise figure is 3.10 dB at typical and 4.05 dB at
ss_hot and 3.8 GHz (noise, extracted), about 0.2 dB more at ss_hot than before the input mute
(Input mute). The larger degeneration also linearizes Q1, which is where most of the gain in high-gain
IIP3 over the first cut comes from.

Gain and output tap
-------------------

C1 equal to C2 transforms 50 ohm to about 220 ohm at coll (222 to 230 ohm over three corners on
the drawn tap, tap bench, extracted). With the coil's own loss this gives a loaded Q near 3,
so a 4 % shift of the MIM capacitance costs little at the band edges. Lc was lowered from 2.3 nH
once the drawn leaves added about 70 fF to coll and rfout, which had moved the tank 0.1 GHz low,
then to 2.05 nH, and to 1.97 and then 1.98 nH once C_cb had its final size and its ground loop
(design failures). The high-gain S21 band minimum is 13.2 dB at ss_hot_bcs_rc (at 3.3 GHz),
13.3 dB at ss_hot (at 3.8 GHz), 14.8 dB at typical and 15.5 dB at ff_cold (sparam, extracted).

The spread is process, not temperature. A bias whose current rose fully in proportion to absolute
temperature, modelled by scaling IREF with T at each corner, moved S21 at ss_hot up by 0.5 dB and at
ff_cold down by 0.5 dB (sparam, schematic study). The rest comes from the MIM corners moving the tank
and the input resonance, and from the HBT corners. We therefore did not add a PTAT loop and its
start-up hazard. The gain step is held by the branch split and the size of C_t below instead.

Output match
~~~~~~~~~~~~

The specification gives no limit on S22 or S12, so sparam prints their band maxima as figures
without rows (extracted, six sign-off corners).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Over the six corners
   * - S22, high gain
     - -7.2 dB
     - -8.2 to -5.2 dB (worst at ff_cold and ff_hot, 3.3 GHz)
   * - S22, low gain
     - -2.7 dB
     - -3.2 to -2.4 dB (worst at ff_cold)
   * - S12, high gain
     - -34.1 dB
     - -35.5 to -32.9 dB (worst at ff_cold)
   * - S12, low gain
     - -21.9 dB
     - -22.0 to -21.7 dB

In high gain the output is the tank seen through the tap. Its S22 dip sits at 3.5 GHz at ss_hot and
above 3.8 GHz at the fast corners, so the worst point is always a band edge and the mismatch there
is mostly reactive. In low gain the feedback branch sets S22. It lowers the collector impedance by
about its loop gain through Q1, and the tap turns that into a near short at RFOUT.

make output-match moves one part at a time and runs sparam and noise at the five corners. The part
that is moved is a schematic copy of lna_gainsw or lna_tap, and every other leaf stays extracted, so
each variant compares with its own copy. The copies alone read 0.9 dB (gain switch) and 0.6 dB (tap)
higher high-gain S22 than the drawn core, from the extracted capacitance at coll. The table gives the
worst over the five corners, in dB.

.. list-table::
   :header-rows: 1

   * - Variant
     - S21 hg
     - Step
     - S11 hg / lg
     - NF
     - S22 hg / lg
   * - drawn core
     - 13.31
     - 10.90 to 13.56
     - -8.01 / -8.34
     - 4.05
     - -5.25 / -2.39
   * - gain switch copy
     - 13.89
     - 11.10 to 14.13
     - -7.79 / -8.11
     - 4.05
     - -4.31 / -2.34
   * - feedback branch held off in low gain
     - 14.24
     - 4.14 to 6.66
     - -7.83 / -8.03
     - 4.06
     - -3.74 / -5.92
   * - load branch held off in low gain
     - 13.82
     - 9.36 to 12.29
     - -7.82 / -5.70
     - 4.04
     - -4.48 / -2.59
   * - R_f four times as long
     - 13.74
     - 8.42 to 10.96
     - -7.89 / -12.20
     - 4.05
     - -4.29 / -2.83
   * - C_f1 at half its area
     - 13.89
     - 9.37 to 12.55
     - -7.80 / -8.76
     - 4.05
     - -4.21 / -2.93
   * - tap copy
     - 13.56
     - 10.87 to 13.55
     - -7.95 / -8.27
     - 4.05
     - -4.68 / -2.37
   * - tap ratio 1.5 (C2 over C1 0.5), same series capacitance
     - 12.90
     - 9.06 to 11.21
     - -8.38 / -9.26
     - 4.05
     - -6.13 / -4.53
   * - 300 ohm across Lc (drawn leaves)
     - 10.59
     - 9.27 to 11.38
     - -8.30 / -9.15
     - 4.13
     - -6.11 / -2.17
   * - Lc 2.05 nH (drawn leaves)
     - 13.07
     - 10.60 to 13.53
     - -8.12 / -8.41
     - 4.05
     - -6.23 / -2.44

With the feedback branch held off, low-gain S22 goes from -2.4 to -5.9 dB, while holding the load
branch off leaves it at -2.6 dB. Weakening the feedback buys little. R_f four times as long gives
-2.8 dB and takes the least step to 8.4 dB, under the specification's 10 dB, and with no feedback
at all the step is 4 to 7 dB. The load branch's C_t and R_t move the step and hardly S22. A low-gain
S22 of -10 dB therefore needs another way of taking the step, one that leaves the collector
impedance alone, for example steering part of the signal current away at cn or a matched
attenuator after the tap. That is a new low-gain design, with new rows to hold.

In high gain, 300 ohm across Lc improves S22 by only 0.9 dB against the drawn core, because the
edge mismatch is detuning, and takes S21 at ss_hot to 10.6 dB. A tap ratio of 1.5 gives -6.1 and
-4.5 dB but costs 0.7 dB of S21 and 1.8 dB of step against its copy. A larger Lc centres the dip
better, with -6.2 dB at the fast corners and -6.4 dB at ss_hot for 0.24 dB of S21. Reaching
-10 dB at every corner would need an output network with about twice the bandwidth, at a cost in
gain that the 1.2 dB of S21 margin does not cover. The output stays as drawn, and the datasheet
states S22 and S12.

Cancellation
------------

We treat Q1 as an exponential, i = Is exp(v/VT), behind an effective degeneration Z(w) in which
the base network counts through the base current:

.. code-block:: text

    Z(w) = [Zb(w) (1/beta + j w tauF) + Ze(w) (1 + 1/beta + j w tauF)] / [1 + j w Cpi (Zb + Ze)]

Zb is what the base sees (source, Lg and C_in in series, in parallel with R_b and the vb_main
node), Ze holds Le and re1, and Cpi holds C_be and Cje. With T = gm Z and L = 1/(1 + T) the
collector current's third-order kernel at 2w1 - w2 is g3 eps L(w)^3 L(w)* times the drive, where
g3 = gm / 6VT^2 and

.. code-block:: text

    eps = 1 - 2 T(dw)/(1 + T(dw)) - T(2w)/(1 + T(2w)),     dw = 20 MHz, 2w = 7 GHz

The 1 is the exponential's own expansive cubic. The other two terms are second-order products fed
back at the difference frequency (through R_b and the replica, divided by beta) and at the second
harmonic (through Le and the input network). They are compressive, and because Z(dw) and Z(2w)
are reactive they also rotate eps.

At cn, Q2's emitter (an exponential behind re2, expanded by series reversion of
v = -VT ln(1 + i/I2) - re2 i) and M_aux (a two-variable expansion of its drain current in vg and
vd, with vg = H(w) v through the C_ac-R_g high-pass, corner near 20 MHz) meet Q1's current.
Kirchhoff's law at cn, solved order by order, gives the cascode-node voltage kernels V1, V2(dw),
V2(2w) and V3, and the output IM3 current

.. code-block:: text

    Y3 = q1 V3 + (2/3) q2 [2 V1 V2(dw) + V1* V2(2w)] + q3 V1^2 V1*

The cancellation condition is Y3 = 0. M_aux enters mainly through its gm times Q2's third-order
term and through its own second and third coefficients, and all of these add a nearly real phasor.
analysis/volterra.py evaluates the whole chain (make volterra) with the operating point and M_aux's
coefficients taken from ngspice at the chosen corner.

At typical the analysis gives eps = -0.33 + 0.31j (make volterra, tt, with Le of 0.36 nH; it was
-0.16 + 0.29j with the first cut's 0.2 nH): Q1's intermodulation has a large quadrature part. A real-valued post-distorter can remove only the
in-phase part, so the condition has no root, neither with M_aux at cn nor in the cascode-auxiliary
form (M_aux's drain taken to coll through an hv cascode), at any size up to three times ours. The
model puts Q1 alone at -1.1 dBm, 3.2 dB below the transient with vb_aux grounded (+2.1 dBm, make
aux-off), and it does not reproduce M_aux's share: it predicts a 0.4 dB loss where the transient
shows a 1.2 dB gain. It leaves out the junction
capacitances' own nonlinearity, high injection and M_aux's capacitances, so the transient sweeps
made the final choices:

* R_b of 1 kohm instead of 5 kohm. The base feed at 20 MHz sets T(dw), and in the sweeps the
  lower value raised IIP3 by 4 dB and made M_aux help instead of hurt (design failures, main
  device compressive).
* M_aux in the diode form at cn, 160/0.13 um, gm about 20 mS (20.6 mS at typical). In sweeps IIP3
  kept improving up to about 35 mS, so the transient agrees that there is no root at 20 mS or
  less, but 20 mS is where M_aux's channel noise at cn uses up its share of the noise budget. In an
  earlier sweep with ideal bias, a linear load at cn that cost the same gain raised IIP3 by 0.3 dB
  and the extra Q2 current by 0.2 dB, against 1.3 dB for M_aux, so most of its effect is
  cancellation of the in-phase part.
* The cascode-auxiliary form was simulated and lowered IIP3 by 0.1 to 0.4 dB at every bias tried,
  in line with the model, so it was not taken.

On the drawn core high-gain IIP3 is +2.9 dBm at typical, +0.56 dBm at ss_cold and +0.61 dBm at
ss_hot, and over the 16 mismatch samples of the sign-off it stays between +2.6 and +4.9 dBm at tt
and +0.47 and +1.08 dBm at ss_hot (iip3_hg, extracted). With vb_aux grounded at the core, IIP3 at
typical is +1.9 dBm, so M_aux earns 1.1 dB there and 0.6 dB at ss_hot (make aux-off and make
tone-sweep, extracted). In low gain it costs 0.2 dB at tt and 0.5 dB at ss_hot instead (make
tone-sweep, -30 dBm a tone).

Low gain
--------

LG turns on two branches through one gate node, fed from sw_gate through 20 kohm of rhigh. The
feedback branch runs from coll to base (C_f1 0.58 pF, R_f about 100 ohm, M_sw 112 um, C_f2 1.0 pF)
and the load branch from coll to ground (C_t 1.35 pF, R_t about 100 ohm, M_t 108 um). A
coll-to-base branch alone can only cut the gain by detuning the series-resonant input, because it
loads the base about gm Zbase times harder than the tank. With that branch alone the best co-design
of Lg, Le, C_in, C_be, the tap and Lc left low-gain S11 at -5.2 dB for a step of 8.1 to 11.3 dB
(design failures). The load branch takes its share of the step at the collector, where the cascode
isolates the input. At typical it gives 4.6 to 6.1 dB alone with S11 at -9.6 dB, the feedback
branch alone gives 10.2 to 11.4 dB with S11 at -6.3 dB, and both together give 11.9 to 13.4 dB
with S11 at -9.0 dB (make output-match, tt, lna_gainsw as a schematic copy). The feedback branch is kept for linearity, because it lowers the base swing and so raises low-gain
IIP3.

On the drawn core the step is 10.41 to 13.56 dB over the band and the six sign-off corners, and
low-gain S11 is -8.3 dB or better (sparam, extracted). The step is smallest at ss_hot_bcs_rc and
3.3 GHz, where the low MIM values tune the high-gain tank high and its S21 falls at the bottom of
the band faster than the more heavily loaded low-gain S21, and largest at ff_cold and 3.8 GHz. The
high-gain tilt over the band moves with the MIM corner, so the step spreads 3.15 dB over the
corners and the band, and C_t centres that spread in the 4 dB window. C_t lifts both ends of the
step alike and leaves S11 alone, where wider resistors would lift the top end twice as much
(design failures). At 30 um it is the largest MIM that Magic's generator draws.

Both channels sit at 0 V. M_t's source is on ground, and the feedback channel and M_t's drain are
held by 10 kohm rhigh, large against the branch impedance at 3.5 GHz but small enough that the step
coupled through C_f2 when the base rises at enable returns in about 10 ns. The gate is fed with no
decoupling, so it follows the channel at RF (least gate drive over the channel 1.46 V at typical and 1.31 V at ss_hot, iip3_lg).

Bias, wake-up and turn-off
--------------------------

EN and LG are buffered by hv inverters on VCC that trip at 0.65 to 0.72 V. vlogic comes from another
supply, so LG can sit at 1.08 V under a 1.65 V VCC through an off slot. The LG inverter then
conducts, so its supply is switched off with EN and its output held low. The off bench runs with LG
held at 1.08 V as well as low, and the disabled current is the same in both (0.60 uA at tt and 85 C, 1.13 uA at ff_cold and 85 C, off).

Enabled, an NMOS copy of the reference diode drives the PMOS diode, whose copies feed the two
replicas. For a short self-timed pulse after EN rises, a second NMOS copy sinks another 50 uA from
the PMOS gates, so every mirror output runs at twice its current while its decoupling charges. The
pulse ends about 12 ns after EN at ff_hot and 25 ns at ss_cold (a 17 kohm rppd and 0.5 pF timer,
read by a NOR with enable_bar). The main replica clamps vb_main while it lasts, so vb_main rises at
most 28 mV over its final level (ss_cold) and is back within 2 mV 10 ns after the pulse. vb_aux
charges more slowly through its 2 pF and reaches its final level, within 3 mV, about 35 ns after
EN at ss_cold, without overshoot (wake, ss_cold and ff_hot, extracted, with the inner nodes
saved).

vb_casc has the longest way to go. While disabled it waits at 0.65 VCC, and with C_cb, C_casc and
the split's 9.5 pF to VCC it carries 14.6 pF, which R_casc (470 ohm) alone charged with a time
constant of 11.5 ns at tt and 14 ns at ss_cold. At ss_cold cn followed it down, and Q1's Vce was
0.33 V 30 ns after EN, so Q1 ran in soft saturation for about 15 ns after the gain was already
within 1 dB. The same pulse therefore turns on M_casc_pre, an 80 um hv PMOS from VCC straight to
vb_casc, through an inverter (precharge_bar). vb_casc is then within 6 mV of its final level when
the pulse ends, 5.9 mV above it at ss_cold (pulse end 30 ns after the start of the EN edge),
5.2 mV at tt and 2.9 mV at ff_hot (17 ns), and it settles down by that much through R_casc as Q2
draws its base current (a copy of the wake deck with the cascode nodes saved, extracted). The rows vce_after_wake_hg and vce_after_wake_lg hold the least Vce of
Q1 and Q2 from the 1 dB wake-up time to the end of the wake benches at 0.4 V. They read 0.434 V in
high gain and 0.439 V in low gain, both at ss_cold, where Q1's DC Vce is 0.445 V and the -30 dBm
tone swings it by a few mV (wake, wake_lg, extracted). Because vb_casc now rises early, cn
overshoots a little at the fast corners, and the peak sg13_lv level in the wake-up is 0.96 V at
ff_hot against 0.87 V before (wake).

The same pulse leaves lna_bias on the precharge port and turns on two minimum hv NMOS in
lna_gainsw, M_pd and M_ps, which hold both ends of the feedback channel at 0 V. When the base rises
to its bias at enable, C_f2 (1 pF) lifts the channel with it, and the channel's 10 kohm hold would
then draw about 60 uA through R_b for 10 to 15 ns. At -40 C a 2 mV sag at the base is 10 % of Q1's
current, so this one node set the last 1 dB of the wake-up at ss_cold, 45 ns against 23 ns with
the switches. The gain is within 1 dB of its final value 21 to 29 ns after EN in high gain and 17 to 29 ns in
low gain over the five corners (wake, wake_lg, extracted).

Disabled, vb_main and vb_aux go to GND and an rhigh divider (1.15 and 2.1 Mohm) holds vb_casc at
0.65 VCC, so cn sits near 0.55 V and neither HBT sees more than 1.2 V. The vb_casc decoupling is
split in the divider's ratio, 5.1 pF to GND (C_cb's 4.8 pF in lna_main and C_casc's 0.25 pF in
lna_bias) and 9.5 pF to VCC (C_casc_top, two MIMs). When VCC ramps up with EN low, vb_casc then
follows at once instead of with the divider's time constant, which had left Q2 over the card's
1.6 V for up to 3.7 us at ff_cold. Without the split the peak was 1.62 V at ff_cold, with it 1.29 V
(powerup, ff_cold).

When EN falls, a self-timed clamp (rppd timer, 80 to 140 ns over corners) keeps the cn bleed on and
pulls vb_casc to 0.71 VCC through a switched rppd divider, then releases both. Without it, vb_casc
would decay through the weak divider for microseconds while Q2 pulled cn toward 1.2 V. With EN high
and no reference, the 100 kohm bleed holds cn at 1.08 V at ff_hot (op with IREF at 0).

The reference sink is not gated. IREF is sunk by the diode-connected M_ref at all times, so the IP
draws 50 uA from the chip's reference while disabled, with the pin at 0.65 to 0.83 V (off, every
corner). Gating it would leave the pin to the reference's compliance while disabled and make M_ref's
3 pF gate slew back at wake-up. The owner of the reference can switch it off with EN if the 50 uA
matters.

Cascode base
------------

Q2's bases are held at RF ground inside lna_main by C_cb, a 46 x 70 um MIM (4.8 pF, 9 ohm at
3.5 GHz) drawn above Q2 and its snubbers and reached from the middle of the two base buses by a
25 um TopMetal1 lead. Before it was added the only AC ground of the bases was the decoupling in lna_bias,
at the far end of the route between the blocks, and an inductive cascode base is a classic source
of negative resistance at the collector. With 0.5 nH in that feed mu fell to 0.965 at 26 GHz
(stability, ff_cold, high gain, extracted core without C_cb). The route comes in through R_feed,
a 100 ohm rppd, so the feed's inductance never resonates with C_cb undamped. Q2's base current is
about 30 uA, so R_feed drops 3 mV. In band R_feed adds 1.3 % of the output noise (noise, tt).

C_cb's size is set by the gain. Seen from cn, a capacitive base looks like a resistance of about
1/(2 pi fT C) in series with Q2's emitter, so part of Q1's signal current goes into cn's own
capacitance instead of through Q2. The first C_cb of 1.45 pF cost 0.6 dB of high-gain S21 at
ss_hot against an ideal ground. In copies of the extracted netlist at ss_hot the band minimum was
13.03, 13.29, 13.45 and 13.63 dB for 1.45 pF (the kit MIM), 3 pF, 6 pF and 1 nF (ideal), and the
drawn 4.8 pF gives 13.43 dB (sparam, ss_hot). The leaf grew 39 um taller for it.

The routes between lna_bias and the core are not drawn yet, so spice/lna.sp carries an estimate for
each: 150 um of 2 um wide Metal3, 7 ohm and 20 fF. The vb_casc route also carries its inductance
(1 nH/mm) at the kit's least Metal3 sheet resistance (73 mohm/sq), since a less damped route is the
harder case for Q2. The stability benches sweep 10 MHz to 50 GHz. The locked one uses the 150 um
estimate, and stability_feed a 500 um route (0.5 nH, 18 ohm). mu never falls below 1 in either
mode at any corner. Its minimum sits at 10 MHz, where the two ports are nearly lossless and mu
exceeds 1 by about 2e-6, so no margin can be quoted there.

Above 50 GHz the answer depends on inductance that extraction does not give, so lna_core carries
the cascode base's ground loops as inductors. C_cb's bottom plate is a net of its own (gnd_cb),
brought out on two Metal5 tabs at the end of the plate where the lead from the base hub arrives,
so that the macro grounds it right beside the lead. Before, its return ran through about 60 um of
Metal1 round the HBT rings to the leaf's one GND port, about 35 pH by hand on top of the lead. The
lead is now 25 um long, because the snubbers below sit between Q2 and C_cb, and we put the lead,
plate and tabs at 20 pH by hand and simulate 40 pH (cb_loop).

A short ground alone does not hold. With C_cb's loop as the only inductance, mu fell under 1
between 85 and 150 GHz for any loop from 5 pH up (0.9988 at 150 GHz with 5 pH, 0.967 at 122 GHz
with 10 pH at ff_hot, 0.9895 at 86 GHz with 20 pH at tt; stability_150 on a copy of the core with
no damper, five corners). A resistor in series with C_cb's ground damped it (12 ohm held mu at 1
with 20 pH at every corner), but its noise cost 0.11 dB of NF at ss_hot (noise, copy of the core).
A snubber across the loop costs nothing in band, because its capacitor is 150 ohm at 3.5 GHz
against C_cb's 9 ohm. We drew two, one on each side of the lead just above Q2's ground bar. The
lead's tab drops through a via stack to an rsil of about 10 ohm, whose far head rises to the inner
edge of a 0.3 pF MIM (14 um square). A TopMetal2 sheet over both MIMs, with TopVia2 over the whole
top plates, is the snubbers' own ground (gnd_sn), and its port sits beside the lead at the MIMs'
inner edge. The return current thus runs back over the bottom plate's current, and the pair's loop
is about 2.5 pH by hand. The core carries 5 pH (snub_loop), and the macro must tie its ground to the
sheet there.

The snubbers' own loop is the sensitive part. In a copy of the core with ideal snubber elements
(ff_cold and the other corners, C_cb loops of 10 to 80 pH), 7 ohm and 0.6 pF with 10 pH in the
snubbers' return left mu under 1 for the shorter C_cb loops, and only about 5 pH with 4 to 6 ohm
held every case. The drawn pair (5 ohm, 0.6 pF) keeps the least mu above 10 GHz at 1.0001 or more
at every corner for C_cb loops of 10 to 80 pH with 5 or 7.5 pH in its return. With 10 pH it falls
to 0.9995 (10 pH in C_cb's loop, ff_cold, 150 GHz). A 50 ohm base stopper between C_cb and the
bases, tried earlier, cured the loop up to about 40 pH but took 9.3 % of the output noise power
(0.4 dB of NF at tt).

The bench stability_150 sweeps 15 MHz to 150 GHz at 100 points a decade in both modes with both
loops in the core, and its rows hold mu at 1. Above 10 GHz the least mu is 1.0007 at 131 GHz at
ff_cold and 1.0010 to 1.0012 at the other corners (stability_150, extracted). In band the
snubbers changed S21 by +0.02 dB and NF by -0.001 dB (sparam, noise, ss_hot, copy of the core with
ideal snubber elements). The kit's HBT model is not fitted this far out, so these figures guard a
margin rather than prove one.

Input mute
----------

In a TDD transceiver the disabled amplifier sees its own transmitter through the T/R switch in
every transmit slot. Before the mute, +10 dBm of CW at 3.5 GHz into RFIN gave Q2 a peak Vce of
3.03 V at ff_cold and reversed Q1's base-emitter junction by 1.75 V at ss_hot, against the card's
1.6 V and the process's BVEBO of at least 1.0 V (SG13G2 Process Specification, section 3.1). The
input resonates, so the base swings over a volt, Q1 conducts on the peaks and kicks the tank.

M_mute, an sg13_hv NMOS of 8 fingers of 10 um from rf_in to GND, shorts the input while EN is low.
Its gate is lna_bias's mute output, an inverter (8 and 4 um) on the buffered enable, so it is at
VCC while disabled and falls to 0 V when EN rises (by hand, well under a nanosecond for the 4 um
NMOS into about 0.2 pF of gate). With rf_in shorted the source
sees Lg in series with M_mute's channel, a reactive mismatch that reflects most of the incident
power, and the base stays under about 0.6 V. M_mute sits at rf_in rather than at the base because
at the base Lg and C_in stay close to series resonance and the same device would let the base swing
further. Under +10 dBm the channel saturates (about 8 mA at 0.5 V for 160 um at ss_hot in the review's
single-device runs), so the width was chosen on the stress rows rather than on the on-resistance:

.. list-table::
   :header-rows: 1

   * - M_mute
     - off capacitance
     - NF, ss_hot, before Lg is retuned
     - peak Vce, ss_hot, +10 dBm at 3.5 / 2.6 GHz
     - Q1's reverse Vbe, same
   * - none
     - 0
     - 3.84 dB
     - 2.17 V / not run
     - 1.75 V / not run
   * - 80 um
     - 36 fF
     - 4.08 dB
     - 1.12 / 1.35 V
     - 0.63 / 0.61 V
   * - 160 um
     - 72 fF
     - 4.36 dB
     - 0.84 / 0.91 V
     - 0.39 / 0.39 V

(off_cw at ss_hot, extracted core with M_mute as a kit device at rf_in in a copy of the netlist,
Lg 3.15 nH.) Most of M_mute's NF cost is its capacitance, which moves the noise match: an ideal
75 fF capacitor at rf_in cost 0.44 dB at ss_hot, the 160 um device 0.52 dB. We kept 80 um, which
holds every stress row with margin, and retuned Lg to 3.0 nH with it in place (Lc is now 1.97 nH,
set with the final C_cb).

The off_cw bench runs the +10 dBm CW for 50 ns at 10 ps steps with EN low, then EN rises 4 ns after
the CW ends and a -30 dBm tone measures the wake-up. Its rows hold peak Vce at 1.6 V, Q1's reverse
base-emitter voltage at 1.0 V, every sg13_lv terminal at 1.2 V and the RF path's hv NMOS at 3.3 V,
and the wake-up at 200 ns. The bench also prints the drift of vb_casc and the base over the burst,
because a transmit slot lasts milliseconds and a slow node that charged during the burst would
keep moving. Over the 50 ns vb_casc moves 0.003 mV or less at four corners, 1.7 mV at ss_hot and
2.2 mV at ss_hot_bcs_rc, where Q1 still conducts a little on the peaks (off_cw, extracted). The
base moves 13 to 35 mV, its
rectified swing on the 1 kohm feed from a held vb_main, which settles in nanoseconds.

vb_casc's end value in a slot of milliseconds was found by holding it. In a copy of the off_cw
deck an ideal source behind a switch held vb_casc through the burst at ss_hot. The current that
the source sank, averaged over the last 30 ns of the burst, was 106 nA at 0.65 V, 5 nA at 0.72 V
and -104 nA at 0.80 V, so vb_casc settles at 0.724 V, against 0.88 V without the burst. The same
line puts the drain at the undisturbed level near 0.2 uA, and with the divider's 0.74 Mohm and
14.6 pF the node gets to its end value with a time constant near 11 us. Held at 0.724 V through the burst, Q2's peak Vce is 1.27 V
(1.6 V allowed). Released 2 ns before EN, the amplifier wakes in 22.5 ns, to 14.1 dB
(off_cw copy with the hold, ss_hot, extracted), because the precharge switch lifts vb_casc from
wherever it waits.

M_mute protects only once VCC is up. With VCC at 0 its gate is at 0 and the input is unprotected,
so RFIN must see no transmitter power until VCC has reached 1.35 V. make cw-limits gives the largest
CW in each state, including unpowered, for the datasheet.

Large signals
-------------

make tone-sweep runs the two-tone benches from -40 to -15 dBm a tone in high gain and from -30 to
-5 dBm in low gain, with M_aux biased and with vb_aux grounded, at the five corners (extracted core,
lna_bias as a schematic), and then finds, to 0.5 dB, the largest level at which every stress
figure stays inside its limit. In high gain IIP3 holds within 0.2 dB from -40 to -25 dBm at tt
(+2.8 to +2.9 dBm) and within 0.3 dB at ss_cold and ss_hot. Above that the cascode runs out of
Vce: at -20 dBm a tone the peak Vce of Q2 is 1.57 V at tt, the gain is 0.24 dB down and IIP3
reads -3.5 dBm, so intercepts quoted from tones above about -25 dBm are not meaningful. M_aux's
share at -30 dBm is 1.1 dB at tt (+2.9 against +1.9 dBm with vb_aux grounded) and 0.6 dB at
ss_hot. In low gain IIP3 climbs from +9.6 dBm at -30 dBm to +12.5 dBm at -10 dBm (tt) before it
falls, so the row's -20 dBm figure is the conservative side. Q2's peak Vce sets the largest level
at every corner and in both modes, and the lowest is at ff_cold, where the gain is highest.

.. list-table::
   :header-rows: 1

   * - Mode
     - M_aux
     - Corner
     - Small-signal gain, dB
     - 1 dB compression, dBm a tone
     - Largest level within the stress limits, dBm a tone
   * - high gain
     - biased
     - tt
     - 15.53
     - -16.2
     - -20.0
   * - high gain
     - biased
     - ss_cold
     - 15.75
     - -16.5
     - -20.5
   * - high gain
     - biased
     - ss_hot
     - 14.33
     - -16.1
     - -17.5
   * - high gain
     - biased
     - ff_cold
     - 16.43
     - -16.3
     - -21.5
   * - high gain
     - biased
     - ff_hot
     - 15.10
     - -15.6
     - -19.0
   * - low gain
     - biased
     - tt
     - 2.89
     - above -5
     - -6.5
   * - low gain
     - biased
     - ss_cold
     - 3.17
     - -5.8
     - -6.5
   * - low gain
     - biased
     - ss_hot
     - 2.62
     - -6.2
     - -1.0
   * - low gain
     - biased
     - ff_cold
     - 3.58
     - above -5
     - -8.0
   * - low gain
     - biased
     - ff_hot
     - 2.84
     - above -5
     - -6.5

The compression point is read from the fundamental of the two-tone run, so it is per tone. Here
the bend comes from the cascode running out of Vce, so a single-tone figure 4.8 dB higher would
only be a guide. The specification's two-tone levels (-30 dBm in high gain, -20 dBm in low gain)
sit 8.5 and 12.0 dB below the lowest of these limits.

Crossings
---------

make crossings runs every bench of the sign-off configuration once, outside CI, at the corners the
specification's ranges allow beyond those of the sign-off: slow models at 1.65 V and fast models at
1.35 V at both temperatures, the MOS and HBT models of each slow and fast corner against resistors
and capacitors at the other extreme at both temperatures, and vlogic at 1.08 V under a 1.65 V VCC at
tt and ff_hot (extracted core, lna_bias as a schematic). One passive crossing, ss_hot_bcs_rc, is
also a sign-off corner, because it holds the least gain step, and make crossings runs it from the
sign-off configuration. The model's command benches are left out, since the model is
characterised at the sign-off corners. Every row holds at every crossing. The tightest figures
are below.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst at a crossing
     - Where
   * - High-gain S21, band minimum
     - 13.20 dB
     - ss_hot_bcs_rc
   * - High-gain NF
     - 4.11 dB
     - ss_hot at 1.65 V
   * - High-gain S11
     - -7.85 dB
     - ss_hot_bcs_rc
   * - Low-gain S11
     - -7.98 dB
     - ff_cold_wcs_rc
   * - Gain step
     - 10.41 to 13.40 dB
     - ss_hot_bcs_rc, ff_cold_wcs_rc
   * - High-gain IIP3
     - +0.42 dBm
     - ss_cold_bcs_rc
   * - Low-gain IIP3
     - +7.27 dBm
     - ss_cold_bcs_rc
   * - Lowest HBT DC Vce
     - 0.445 V
     - ss_cold_bcs_rc
   * - Least Vce of Q1 and Q2 after wake-up
     - 0.434 V
     - ss_cold_bcs_rc
   * - sg13_lv with IREF open
     - 1.099 V
     - ff_hot_wcs_rc
   * - HBT Vce disabled
     - 1.128 V
     - ff_cold_wcs_rc
   * - Peak sg13_lv level at wake-up
     - 1.030 V
     - ss_hot at 1.65 V
   * - Peak Vce, supply ramp
     - 1.34 V
     - ss_cold at 1.65 V
   * - Disabled, +10 dBm CW: peak Vce / Q1 reverse Vbe
     - 1.15 / 0.64 V
     - ff_cold_wcs_rc / ss_hot_bcs_rc
   * - Wake-up, high and low gain
     - 38.9 and 25.1 ns
     - ff_cold_wcs_rc, ss_hot_bcs_rc
   * - Disabled current at 85 C
     - 1.13 uA
     - ff_hot with vlogic at 1.08 V

Mismatch at the other corners
-----------------------------

The locked mismatch row runs 16 fixed-seed samples of high-gain IIP3 at tt and ss_hot in CI. make
mismatch-corners runs the same 16 samples once at the other three corners (iip3_hg, extracted,
lna_bias as a schematic with each mirror group as one instance of m units).

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal, dBm
     - Least, dBm
     - Mean, dBm
     - Greatest, dBm
     - Sigma, dB
   * - tt (CI)
     - +2.94
     - +2.61
     - +3.20
     - +4.89
     - 0.56
   * - ss_hot (CI)
     - +0.61
     - +0.47
     - +0.67
     - +1.08
     - 0.15
   * - ss_cold
     - +0.56
     - +0.21
     - +0.53
     - +0.73
     - 0.16
   * - ff_cold
     - +4.34
     - +3.70
     - +4.97
     - +10.12
     - 1.52
   * - ff_hot
     - +6.50
     - +4.59
     - +6.51
     - +7.84
     - 0.77

The spread is widest at ff_cold, where one sample's products nearly cancel and its IIP3 reaches
+10.1 dBm, and at ff_hot, where the intermodulation is smallest and a small change in the
auxiliary-to-main ratio moves it most. The worst sample at the
fast corners is still 11.7 dB over the specification's -8 dBm. The least sample anywhere is
+0.21 dBm at ss_cold.

Layout
------

The four core leaves are drawn by one Magic script each in layout/, which places kit devices
(npn13G2, rppd and rhigh as KLayout PCells through layout/pcell.py, MIM and MOS from Magic's own
generators) and wires them by hand. make layouts writes them to build/layout, and every locked row
is judged on their extraction. lna_bias stays a schematic. Each leaf also has a configuration of its
own with one row on that leaf alone, at tt and at ss (1.35 V, 85 C) and ff (1.65 V, -40 C) extremes.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size
     - Matching and wiring
     - Own row
   * - lna_main
     - 59 x 157 um
     - Q1's halves in one mirrored row with Q2's above, each pair abutted about one axis with equal
       emitter and base wiring. Both Q1 emitter bars go straight up through Metal3 to TopMetal1
       onto one 42 x 4.4 um pad, the emit port. The base bus is fed from both ends by mirrored
       Metal5 legs from C_in and C_be. Every HBT's substrate ring is contacted all round (158 cuts)
       under Metal1 tied to GND. C_cb sits over Q2 on a ground bar, and M_mute right of C_in on
       its own tap.
     - cascode current with vb_main from a replica, 6.0 to 6.3 mA (limits 5.0 to 7.5 mA)
   * - lna_aux
     - 36 x 50 um
     - sixteen one-finger devices with every drain on the same side, so each finger carries its
       current the same way as the one-finger replica in lna_bias. C_ac sits over the row.
     - M_aux over a one-finger replica at the same bias, 16.0 (15.5 to 16.5)
   * - lna_gainsw
     - 57 x 104 um
     - M_sw mirror-symmetric about the channel, with R_hd and R_hs, and M_pd and M_ps, mirror images
       with equal wiring to the gate (about 2.8 fF each in the extraction read at the drawn core's
       review). With nf 4 the drain has three strips and the source two, so the drain carries
       more diffusion (29.7 against 21.3 um^2). Via1 only on the last 6 um of each strip, which
       cut drain-to-source from 23 to 8.6 fF. The precharge line runs over the ground rail, so
       it couples equally to drain and source. Three substrate taps, one along M_t's rail.
     - through admittance of the feedback branch at 3.5 GHz, 4.06 to 4.70 mS over ss, tt and ff
       (limits 3.8 to 4.9 mS, through, extracted)
   * - lna_tap
     - 75 x 50 um
     - eight identical units in a checkerboard, C1 and C2 with one common centroid. C1's top plates
       are reached on TopMetal2, so no coll metal crosses a ground strap.
     - resistance seen at coll with 50 ohm on rfout, 220 to 230 ohm (195 to 255 ohm)

.. image:: layout.png

The picture is written by doc/plot_layout.py from the scripts' output.

Extraction gives capacitance only, so the drawn wiring's inductance and resistance are not
simulated. By hand they are small against the coils. The emitter stack of lna_main adds 2 to 3 pH
in series with Le (0.36 nH) if the coil lands at the pad's centre. The base legs add about 10 pH to
Lg, and the C_be loop 3 to 4 pH. The feedback path through lna_gainsw is about 110 um of mostly wide
plate, near 0.1 nH against a branch impedance near 230 ohm, and the load path about 65 pH. In
lna_tap the coll bar adds 25 to 45 pH to C1's path and the ground path 30 to 70 pH to C2's, which
raise their effective values by 2 and 3 % at 3.5 GHz. M_sw's strips run on Metal1 alone for about
29 um, about 3 ohm more on-resistance that extraction does not see (about 1 % of the branch).
lna_core keeps 5 to 20 fF for the wiring between the leaves and out to the coil and pad terminals,
which no leaf draws, and spice/lna.sp an estimate for each route from lna_bias (Cascode base).

Every leaf has substrate ties within the kit's latch-up distance of its N+ Activ (SG13G2 Layout
Rules, section 7.2, LU.b, 20 um). The kit's DRC runs no latch-up rules by default and counts an
uncontacted p+ ring as a tie, so make layouts runs an own check, layout/check_ties.py, on each
leaf's GDS. It fails when a p+ region outside NWell has no contact, when a ring of 10 um^2 or more
has a part over 2 um from a contact, or when N+ Activ lies over 20 um from a contacted tie. Today
the farthest N+ Activ is 11.75 um from a tie (lna_aux), and on the earlier lna_main the check finds
all four HBT rings uncontacted. The MIM-only lna_tap has one tap and no N+ Activ.

Model
-----

model/lna.sv is a real-number SystemVerilog model of the amplifier for the receiver's chip
simulations. Its RF ports carry complex envelopes about the carrier rf_freq. rf_in is the wave
incident on RFIN from a 50 ohm source and rf_out the wave delivered into a 50 ohm load at RFOUT,
both in peak volts, so for small signals rf_out is S21 times rf_in. The amplifier is off while EN
is low, and also while VCC is below 1.0 V or IREF below 25 uA. LG is ignored while EN is low, as in
the transistors (the off bench gives the same figures with LG low and high), so it may float or be
unknown then. An unknown EN, or an unknown LG while EN is high, makes the RF outputs and idd NaN and
active unknown, so a chip simulation cannot miss it. A carrier outside 1 to 10 GHz stops the
simulation with an error whenever it is set, with EN high or low. 0 Hz counts as no carrier, and
stops it only when the model is enabled.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Meaning
   * - vcc, iref
     - real input
     - supply in V and reference current into IREF in A
   * - en, lg
     - logic input
     - EN and LG
   * - rf_freq
     - real input
     - carrier in Hz, 1 to 10 GHz, or 0 while disabled
   * - rf_in_re, rf_in_im
     - real input
     - incident wave at RFIN, complex envelope in peak V
   * - rf_out_re, rf_out_im
     - real output
     - wave into 50 ohm at RFOUT, complex envelope in peak V
   * - idd
     - real output
     - supply current in A
   * - active
     - logic output
     - high while the amplifier is enabled and supplied

The gain is composed at the carrier from three blocks, each simulated on its own through the
corner's netlists by model/characterise.py (a command bench of the sign-off configuration):

.. list-table::
   :header-rows: 1

   * - Block
     - Deck
     - Parameters
   * - input stage: lna_main, lna_aux, Lg, Le and lna_bias, driven from 50 ohm
     - model_input
     - y_bb, y_bc, y_cb, y_cc, the admittances at base and coll with RFIN terminated; j_b, j_c,
       the currents that 1 V of source EMF drives into base and coll; idd_on
   * - tank and tap: Lc and lna_tap into 50 ohm
     - model_load
     - y_load, the admittance at coll; tap, V(RFOUT) over V(coll)
   * - gain switch: lna_gainsw with sw_gate at 0 or VCC
     - model_switch
     - sw_hg_bb, sw_hg_bc, sw_hg_cb, sw_hg_cc and the same for low gain

Each deck reaches its nodes through its own port sources (coll through a choke and Lc's own
resistance), with the wiring loads of lna_core (lna_wiring) and the coil values of lna (l_in,
l_degen, l_tank) so that nothing is copied by hand. Kirchhoff's law at base and coll, with the gain
switch across them, then gives the model's S21:

.. code-block:: text

    (y_bb + sw_bb) v_b + (y_bc + sw_bc) v_c = j_b
    (y_cb + sw_cb) v_b + (y_cc + sw_cc + y_load) v_c = j_c
    S21 = 2 tap v_c

The parameters are tabulated from 1 to 10 GHz in 50 MHz steps (181 points) and interpolated
linearly. The block joins are exact in a linear network, so the only approximation is that
interpolation. The model bench compares the result with two runs of the whole amplifier that give
the model nothing. Against model_lna (3 to 4 GHz) the model agrees within 0.001 dB at 3.5 GHz in
both modes at all six sign-off corners. Against curves_s21_wide, the datasheet's deck for S21 from
1 to 10 GHz, which the model bench runs unchanged at its own corner, the model agrees within
0.0005 dB at all 91 points (100 MHz apart) in both modes at all six corners (model, extracted). A missing
block, a wrong sign or swapped ports moves either comparison by decibels.

The points of curves_s21_wide lie on the model's grid, so they test the composition and not the
interpolation. We compared the interpolation once at tt on copies of the block decks and model_lna
run at 25 MHz steps (extracted). Halfway between the model's points it adds at most 0.007 dB, at
1.025 GHz, and 0.002 dB in the band. The wide grid costs little. The three block decks take about
a second at each corner, and the whole model bench 3 to 5 s.

The grid used to cover only 3.0 to 4.0 GHz, and the model held the edge values beyond it with a
warning only for a carrier changed while enabled. At tt a blocker at 2.4, 2.6, 5.0 or 5.5 GHz then
came out 4.7, 3.1, 6.8 and 9.8 dB stronger than in the transistors (the old model and parameters
against curves_s21_wide).

Distortion is a memoryless cubic on the incident wave,
``rf_out = S21 (1 - cubic |rf_in|^2) rf_in`` with ``cubic = 1 / (2 Z0 P_IIP3)``. Two tones of
amplitude A then give third-order products of cubic A^3 (times S21), so the intercept falls at
P_IIP3. Above ``|rf_in|^2 = 1 / (3 cubic)`` the output is held at its peak. P_IIP3 of each mode
(iip3_hg_dbm, iip3_lg_dbm) is the iip3_hg or iip3_lg figure of the same corner, so the model's
IIP3 at those benches' levels (-30 dBm a tone in high gain, -20 dBm in low gain) matches them by
construction. The model knows nothing of the cascode running out of Vce, so in high gain it is
optimistic above about -25 dBm a tone (Large signals). The cubic and the wake-up terms below come
from runs at 3.5 GHz and are applied unchanged at any carrier. Away from the band only the
small-signal gain has been checked.

After EN the gain follows

.. code-block:: text

    rise = 1 - (1 + x / wake_rise) exp(-x / wake_rise)
    wake = rise (1 + wake_bump (x / wake_bump_time) exp(1 - x / wake_bump_time)
                   + wake_slow exp(-x / wake_slow_time))

with x the time since EN less wake_delay, and no gain before wake_delay. The rise is the step
response of two equal poles, the bump term peaks at wake_bump_time with height wake_bump, and the
last term settles from above or below. The six parameters of each mode are fitted to the envelope
of the wake or wake_lg run of the same corner, from its -20 dB point on, by least squares in
amplitude. Of the 400 best candidates the first whose 1 dB wake-up time lies within 2 % of the
transistors' is taken, since an overshoot near 1 dB otherwise lets the squared error put the
peak on the wrong side of 1 dB. The wake-up rows on those runs therefore measure how well the form
fits and not whether the model predicts anything. The parameters describe the shape of the
envelope rather than circuit time constants, since the transistors settle from below at the fast
corners and overshoot by up to 2.3 dB in low gain at the slow ones. Two earlier forms, one settling
term and then two exponential terms, missed the overshooting corners (design failures).

When EN falls the output stops at once. idd is the input block's supply current while enabled and
zero while disabled, so the disabled current (1.13 uA at most, off) is not modelled. LG changing while enabled switches the gain at once and gives a warning,
since the specification makes LG static.

The model's testbench (model/lna_tb.sv) runs the EN, LG, supply and reference sequences (off,
wake-up in each mode, mode change while enabled both ways, EN falling, VCC and IREF lost while
enabled, EN low with LG floating and then unknown, an unknown LG with EN high, an unknown EN, and
EN 500 ns on and 500 ns off). It fails on any NaN or unknown output while the inputs are known, and
prints the model's gain, IIP3 from its own two-tone run over one 100 ns envelope period, the tones
and third-order products in high gain at -40 and -20 dBm a tone, and wake-up times. It also sweeps
the gain in both modes from 1 to 10 GHz in 100 MHz steps, which the model bench compares with
curves_s21_wide point by point. The testbench fails when that IIP3 is more than 0.1 dB from the
parameter it was built from or when the tones come out above the small-signal gain, which catches
a factor of 2 or a wrong sign in the cubic. It also fails when the sweep's 3.5 GHz point differs
from the gains taken there before, which catches swapped modes. characterise.py runs it in Icarus
at every corner and compares its figures with the transistors.

make model-test runs the testbench in Icarus and Verilator with the committed parameter files
(model/params, written by make model-params). It then runs it twice more at each corner in each
simulator, with +outside=before (0.9 GHz with EN low) and +outside=after (10.5 GHz with EN high).
These runs pass only when the model stops them with its own error. Verilator is a two-state
simulator and cannot drive an unknown or floating input, so those steps run in Icarus only.
Each new step was tried by hand on a copy. With the old rule that any unknown LG gives NaN, the
floating and unknown LG steps failed. A warning in place of the stop failed both off-grid runs,
and a sweep that copied the high-gain column into the low-gain one failed its 3.5 GHz check.

The rows on the model fall into three groups. The gain rows are checks against a run that gave
the model nothing. The IIP3 and wake-up rows against iip3_hg, iip3_lg, wake and wake_lg are fit
residuals, because those very runs set the parameters. The model_check rows test the model at
conditions it was not fitted on, each against a transistor run of the same corner that
model_dynamics makes besides the fitted ones:

* model_check_two_tone_m40 and model_check_two_tone_m20 are the two-tone bench (benches/iip3.inc)
  in high gain at -40 and -20 dBm a tone, where the IIP3 parameter comes from -30 dBm. The tones
  and the third-order products are compared in dBm at RFOUT over the same 100 ns window, the worse
  sideband counting. The transistors' product at -40 dBm lies 80 to 90 dB under the tones, so
  model_check_im3_m40_floor keeps it at least 20 dB over the largest other line of the run, which
  is the numerical floor.
* model_check_wake_slot holds EN high for 500 ns, low for 500 ns and high again, with a -30 dBm
  carrier from 10 ns before the second edge, and compares the high-gain wake-up in that second
  slot, taken as the last time the gain is more than 1 dB from its mean 80 to 95 ns after EN. The
  wake-up terms come from a single EN edge. The deck leaves the step to the truncation error so that
  the first slot and the off time cost little, and stores only the second slot. On the wake bench at
  tt this moved the wake-up time by 0.1 ns and the gain by 0.12 dB against fixed 5 ps steps.

The three check runs cost model_dynamics 1.1 to 1.4 times the wake bench's CPU time of the same
corner (4.6 to 5.8 CPU-minutes in a run that shared the machine), and run in parallel with the
fitted benches. An LG change while enabled is not checked, since the specification makes LG static
and the model only warns of it.

.. list-table::
   :header-rows: 1

   * - Row
     - Kind
     - Limit
     - Worst over the six sign-off corners
   * - model_gain, high-gain S21 at 3.5 GHz against the transistors
     - check
     - at most 0.5 dB
     - 0.0004 dB (ss_hot_bcs_rc)
   * - model_gain_lg, the same in low gain
     - check
     - at most 0.5 dB
     - 0.0003 dB (ss_hot_bcs_rc)
   * - model_check_gain_hg_2p6, model_check_gain_hg_5p0, model_check_gain_lg_2p6 and
       model_check_gain_lg_5p0, S21 at 2.6 and 5.0 GHz in each mode against curves_s21_wide
     - check
     - at most 1 dB
     - 0.0003 dB (low gain at 5.0 GHz, ss_hot_bcs_rc)
   * - model_s21_hg, the model's own band minimum
     - the model alone
     - at least 12 dB
     - 13.20 dB (ss_hot_bcs_rc)
   * - model_step_min and model_step_max, the model's gain step
     - the model alone
     - 10 to 14 dB
     - 10.41 dB (ss_hot_bcs_rc) to 13.56 dB (ff_cold)
   * - model_iip3_hg and model_iip3_lg, IIP3 from the model's two-tone run against iip3_hg and iip3_lg
     - fit residual
     - at most 0.5 dB
     - 0.011 dB (ss_cold) and 0.024 dB (ss_hot_bcs_rc)
   * - model_wake_hg and model_wake_lg, wake-up time against wake and wake_lg
     - fit residual
     - at most 10 %
     - 0.90 % (tt) and 0.68 % (ss_hot_bcs_rc)
   * - model_envelope_hg and model_envelope_lg, envelope from the transistors' -6 dB point on
     - fit residual
     - at most 1 dB
     - 0.51 dB (ss_hot) and 0.44 dB (ss_hot)
   * - model_check_tone_m40 and model_check_im3_m40, tones and products at -40 dBm a tone
     - check
     - at most 1 dB and 3 dB
     - 0.05 dB (ff_hot) and 3.48 dB (ff_hot, missed; 1.04 dB at most elsewhere)
   * - model_check_im3_m40_floor, the transistors' product over the largest other line
     - validity of the check above
     - at least 20 dB
     - 41.9 dB (ff_hot)
   * - model_check_tone_m20 and model_check_im3_m20, tones and products at -20 dBm a tone
     - check
     - at most 1 dB and 3 dB
     - 0.18 dB (ff_hot) and 22.8 dB (ff_hot, missed at five corners)
   * - model_check_wake_slot, high-gain wake-up in the second slot
     - check
     - at most 15 %
     - 1.51 % (ss_hot)

Every figure is from the model and model_dynamics benches of one signoff run of lna.toml at the six
sign-off corners against the extracted core, and the parameters in model/params are the ones that
run wrote at the five corners of the specification (the files that make model-params copies). The
model's IIP3 lies 0.003 to 0.024 dB under its parameter because the cubic also compresses the tones
a little at the specification's levels.

The checks say what a chip simulation with the model can rely on. The tones agree within 0.18 dB
at both levels. At -40 dBm a tone the products agree within 1.1 dB at five corners. At ff_hot the
transistors' weaker sideband lies 41.9 dB over the run's largest other line and 3.48 dB under the
model's, which a memoryless model cannot follow, since it makes both sidebands alike. At
-20 dBm a tone the model's products are 2.8 dB (ss_cold) to 22.8 dB (ff_hot) under the
transistors', because the memoryless cubic knows nothing of the cascode running out of Vce, so
blocker studies above about -25 dBm a tone need the transistors. Both misses are open items in
signoff/pending. The second slot wakes up like the first in the transistors and in the model
(24.2 ns in the transistors and 24.0 ns in the model at ff_hot, within 1.51 % at every corner).

Bypass mode
-----------

This section is the plan for the bypass mode, written before it is designed. In bypass the
amplifier is off and a switch carries RFIN straight to RFOUT, for slots in which the wanted signal
is strong enough that the receiver needs linearity more than gain.

Pin and modes. A new logic pin BYP, at the same levels as EN and LG, selects bypass while EN is high.
EN low turns everything off, the bypass switch too, so the disabled current and the off bench stay
as they are. LG has no effect in bypass.

.. list-table::
   :header-rows: 1

   * - EN
     - BYP
     - LG
     - Mode
   * - low
     - any
     - any
     - disabled
   * - high
     - low
     - low
     - high gain
   * - high
     - low
     - high
     - low gain
   * - high
     - high
     - any
     - bypass

How the amplifier is disabled. A new leaf, lna_bypass, takes the EN pin and gives lna_bias its enable
as EN and not BYP, through hv logic on VCC. The amplifier then turns off exactly as it does when EN
falls, with the turn-off clamp of lna_bias, and wakes as it does at EN when BYP falls. lna_bias is not
changed. The BYP input inverter has its supply switched by EN, as LG's has, because BYP may sit at
1.08 V under a 1.65 V VCC through an off slot.

Switch devices. All switches are sg13_hv_nmos with L = 0.45 um, gates driven between GND and VCC by
hv inverters through rhigh, and channels held at 0 V DC by rhigh as in lna_gainsw. sg13_lv devices
cannot be used, since their gates would see VCC.

* M_byp, the bypass path from RFIN to RFOUT, as a T: two series switches with a shunt switch to GND
  between them that is on whenever the bypass is off. A single series switch would couple RFOUT back
  to RFIN through its off capacitance (about 20 fF for 200 um) around the amplifier's own 15 dB.
* M_in, in series between rf_in (the on-chip end of Lg) and C_in, on in both gain modes. With the
  amplifier off the input network is a series resonance near 4 GHz, about 9.5 - j20 ohm at 3.5 GHz
  (sparam with EN low, tt, extracted), which would short the bypass path. M_in off leaves Lg in series
  with M_in's off capacitance instead.
* M_out, in series between the tap (rfout of lna_tap) and RFOUT, on in both gain modes. The off
  amplifier's output is 28 + j22 to 98 - j34 ohm over the band (same run), which would load the
  bypass path by several dB.

What it costs the gain modes, first estimates by hand. The hv NMOS gives about 3 ohm for 800 um
near 1.5 V of gate drive. M_in then adds about 0.25 dB of noise figure and moves the input match, and
M_out costs about 0.3 dB of gain. Their off capacitances (near 0.3 fF/um on each side) and the T's
series and shunt capacitances load rf_in, RFIN and RFOUT by a few hundred fF, which moves the input
resonance and the tap, so Lg, C_in and the tap must be searched again with the new leaf in place. The
margins today are 1.20 dB on high-gain S21, 0.95 dB on noise figure and 0.85 dB on S11 (sparam and
noise, extracted, six sign-off corners), so the cost must stay well inside them. Every locked row is held with BYP low.

Rows of the bypass mode, project rows at the five corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Bench
   * - bypass insertion loss, 3.3 to 3.8 GHz
     - at most 3 dB
     - bypass (.sp with EN and BYP high)
   * - bypass S11, 3.3 to 3.8 GHz
     - at most -7 dB
     - bypass
   * - bypass IIP3, two tones at 3.49 and 3.51 GHz, -10 dBm a tone
     - at least +15 dBm
     - bypass_iip3
   * - mode change, BYP falling to gain within 1 dB of its final value, and BYP rising to the bypass
       gain within 1 dB
     - at most 200 ns each
     - bypass_change
   * - peak voltage on any switch or sg13_lv terminal and peak HBT Vce in bypass at -10 dBm a tone
     - 1.2 V and 1.6 V
     - bypass_iip3

The limits are ours, since the specification gives none. Large signals in bypass are bounded by the
off switches: a channel swing below about -0.6 V turns on an off switch whose gate is at GND, so the
largest input in bypass is near +4 dBm, which the datasheet will state.

Study of the switch placements. Before drawing anything, make bypass-study put hv NMOS switches
around the drawn core in the placements below and ran .sp in both states at tt and ss_hot (the core
leaves extracted, the switches and lna_bias as schematics, the enable and gates from ideal
sources). Every switch has 2 um fingers and its own 20 kohm gate feed. A first run fed M_in and M_out
from one gate node, and the two 400 um gates then coupled RFOUT back to rf_in, which cut high-gain
S21 to 0.8 dB, so no two switches may share a gate node. With 10 um fingers every placement lost
0.3 to 1.8 dB more in high gain, because the card's gate resistance counts at 3.5 GHz (the review
below found the same on a single switch).

.. list-table::
   :header-rows: 1

   * - Placement
     - High-gain S21, least, tt / ss_hot, dB
     - Bypass S21, least, tt / ss_hot, dB
     - Bypass S11, greatest, tt, dB
   * - none (the core as built)
     - 15.11 / 13.02
     - -34.3 / -35.0 (isolation)
     - -2.7
   * - plan: M_in and M_out 400 um, tee 200 um at the pins
     - 12.70 / 9.68
     - -3.16 / -4.54
     - -13.8
   * - M_in only, tee at the pins
     - 13.49 / 10.83
     - -8.52 / -8.73
     - -16.5
   * - M_out only, tee at the pins
     - 14.06 / 11.46
     - -15.6 / -17.5
     - -2.8
   * - tee at the pins, amplifier not isolated
     - 14.85 / 12.61
     - -16.4 / -18.5
     - -2.7
   * - shunt switch (100 um) from rf_in to GND, tee behind a 35 um MIM
     - 14.61 / 12.34
     - -10.1 / -11.3
     - -15.2
   * - the shunt switch and a 400 um M_out, tee behind the MIM
     - 13.82 / 11.19
     - -5.17 / -7.48
     - -14.2
   * - switched branch from coll to base (the feedback branch without R_f)
     - 13.15 / 11.20
     - -9.98 / -11.8
     - -4.5

The hv NMOS gives about 3 kohm um of on-resistance at 1.5 V of gate drive (30 ohm for 100 um, op,
tt) and, off, about 0.46 fF/um at each terminal (46 fF for 100 um with its gate grounded). M_in sits
in the series-resonant input and M_out in series with the load, so the plan's placement gives a
bypass near 3 dB but takes 2.4 dB of high-gain S21 at tt and 3.3 dB at ss_hot, where the margin is
1.3 dB. Without M_in and M_out the off amplifier loads both pins. Its input is the series resonance
of Lg, C_in and C_be (9.5 - j20 ohm at 3.5 GHz) and its output is the tank's loss seen through the
tap (about 45 + j27 ohm), and both absorb about as much power as the path carries. The shunt switch
at rf_in cures the input (bypass S11 -15 dB), but the output still needs M_out. The noise figure,
which M_in would also raise, was not run.

Decision. Only the placements without M_in and M_out keep high-gain S21 over 12 dB at ss_hot, and
they lose 10 dB or more in bypass. The best compromise found, the shunt switch with M_out, gives a
5.2 dB bypass for 1.3 dB of high-gain S21 at tt, and 11.2 dB of high-gain S21 at ss_hot, under the
specification's 12 dB. The bypass mode is therefore not built. It needs a switch with a lower
on-resistance times capacitance than the kit's hv NMOS, or a bypass outside this IP, or a new
co-design of the input network, tap and Lc with M_out in place, which would start the corners and
the drawn leaves over. The attempts are recorded in the design failures, the review's findings in
the design review, and the mode stays open in the sign-off's list.

Verification
------------

The sign-off runs every bench at six corners: the specification's five (tt, ss_cold, ss_hot,
ff_cold, ff_hot) and ss_hot_bcs_rc, the MOS and HBTs of ss_hot against best-case resistors and
capacitors, where the gain step is least (Crossings). A study that names the five corners was run
at the specification's five only.

Every bench instantiates lna with a 50 ohm source and load, EN and LG from vlogic through 1 kohm
with 1 ns edges, VCC from vdd and IREF from its own 50 uA source.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - sparam
     - .sp, 3.3 to 3.8 GHz, both modes
     - s21_hg_min_db, s11_hg_max_db, s11_lg_max_db, gain_step_db at six frequencies, S21 at 3.3 and
       3.8 GHz, and the band maxima of S22 and S12 in both modes (figures, no rows)
   * - noise
     - .noise, source at 290 K
     - nf_hg_max_db, share of each device at 3.8 GHz
   * - op
     - settled transient, then with IREF at 0
     - vce_min_v, vce_max_v, lv_max_v, lv_noref_max_v
   * - stability, stability_feed
     - .sp, 10 MHz to 50 GHz, both modes; stability_feed with a 500 um vb_casc route
     - mu_hg_min, mu_lg_min
   * - stability_150
     - .sp, 15 MHz to 150 GHz at 100 points a decade, both modes, with C_cb's and the snubbers'
       ground loops in the core
     - mu_hg_min, mu_lg_min
   * - iip3_hg, iip3_lg
     - two tones at 3.49 and 3.51 GHz, 100 ns window after 50 ns, 4 ps steps
     - iip3_dbm, vce_peak_v, lv_peak_v, spur_rejection_db, and M_sw's least gate drive in low gain
   * - wake, wake_lg
     - 400 ns from EN rising, -30 dBm at 3.5 GHz, final gain from 300 to 400 ns
     - wake_ns, gain_db, p_mw, lv_peak_v, spur_rejection_db, base error at 200 ns, least Vce of
       Q1 and Q2 from the 1 dB time to the end (vce_least_v)
   * - off
     - settled transient with EN low, LG low and then held at 1.08 V
     - idd_off_ua, vce_max_v, lv_max_v, iref_off_ua and the IREF pin voltage
   * - powerup
     - VCC ramped from 0 in 1 us with EN low, 6 us
     - vce_peak_v (project row vce_peak_powerup), lv_peak_v (lv_peak_powerup)
   * - en_fall
     - 4 us from EN falling, high gain
     - lv_peak_v (project row lv_peak_enfall), vce_peak_v, settled Vce and cn
   * - model
     - command: the three block decks and the whole amplifier's S21 (model_lna), 1 to 10 GHz, and
       curves_s21_wide, then the model's testbench in Icarus
     - gain_error_db and gain_lg_error_db at 3.5 GHz, the model's band minimum and gain step, and
       its gain at 2.6 and 5.0 GHz in both modes against curves_s21_wide
   * - model_dynamics
     - command: the block decks, iip3_hg, iip3_lg, wake and wake_lg with their own scripts, the
       wake-up fit, then the model's testbench in Icarus
     - IIP3 and wake-up errors in both modes, envelope errors

The two-tone window starts at 50 ns and the step is 4 ps. Against a 100 ns start and 2 ps steps
this moved IIP3 by 0.03 dB at tt and 0.01 dB at ss_cold and halved the run time (iip3_hg,
extracted). The wake benches keep 5 ps steps, because 10 ps lowered the settled gain by 0.2 dB.

The FFT, envelope, spectral-line, stability-factor and noise-share scripts in meas/ are product
code with their own tests. Each drawn leaf has a bench of its own (lna_main, lna_aux, lna_gainsw,
lna_tap) for its own configuration. Three planted faults are patches applied to a copy of the
project by the sign-off run. In the circuit, M_lg_en's gate is wired to enable instead of
enable_bar, so the gain switch no longer follows LG, and sparam's s21_hg must fail. Also in the
circuit, the main replica's mirror has 33 units instead of 66, so Q1 runs near 3 mA,
and the model's own band minimum (project row model_s21_hg) must fall under 12 dB. It does at
ss_hot (10.4 dB, model, with the fault). In the layout, lna_tap's C2 top-plate tabs are drawn on
Metal5, the bottom-plate layer, and LVS must fail.

The IP has no clocked logic. EN and LG are decoded by transistor gates in lna_bias, so the sign-off
check's logic items (a reset test in Icarus, the stock OpenROAD flow and a planted logic fault) do
not apply. The model's own testbench is described under Model.
