LNA design
==========

The amplifier is a single-ended npn13G2 cascode with inductive emitter degeneration, tuned at the
collector and tapped down to 50 ohm by two MIM capacitors. An sg13_lv NMOS at the cascode node
(M_aux) takes part of the third-order intermodulation out, a switched feedback branch from the
collector to the base gives the low-gain mode, and a gated current-mirror bias generator sets every
bias from the 50 uA reference. The three coils are lumped models with a Q of 10 outside the core.

.. code-block:: text

    RFIN -- Lg -- rf_in --| C_in |-- base -- Q1 -- cn -- Q2 -- coll --| C1 |-- rfout -- RFOUT
                                      |       |      |     |     |                |
                                    C_be    emit   M_aux vb_casc Lc to VCC     C2 to GND
                                      |       |
                                    emit    Le to GND
    coll --| C_f1 |-- R_f -- M_sw --| C_f2 |-- base          (low gain, M_sw on)
    lna_bias: IREF, EN, LG -> vb_main, vb_casc, vb_aux, sw_gate, en_bleed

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
     - lna_core, lna_bias, three coils (Lg 3 nH, Le 0.2 nH, Lc 2.3 nH)
     - RFIN RFOUT VCC GND EN LG IREF
   * - lna_core
     - SPICE
     - the four leaves to be drawn and their estimated wire loads
     - rf_in emit coll rfout vb_main vb_casc vb_aux sw_gate en_bleed GND
   * - lna_main
     - xschem
     - Q1 (2 x Nx=10), Q2 (2 x Nx=10), C_in, C_be, R_b, cn bleed
     - rf_in base emit cn coll vb_main vb_casc en_bleed GND
   * - lna_aux
     - xschem
     - M_aux (160/0.13 um, 16 fingers), C_ac, R_g
     - cn vb_aux GND
   * - lna_gainsw
     - xschem
     - C_f1, R_f, M_sw, C_f2, channel and gate rhigh
     - a b sw_gate GND
   * - lna_tap
     - xschem
     - C1 and C2, four 15 um cap_cmim units each
     - coll rfout GND
   * - lna_bias
     - xschem
     - reference mirror, HBT and NMOS replicas, vb_casc switch, divider and turn-off clamp, logic
     - VCC GND IREF EN LG vb_main vb_casc vb_aux sw_gate en_bleed
   * - coil
     - SPICE
     - ideal L with R = 2 pi 3.5 GHz L / 10
     - a b, parameter L

Operating point
---------------

Q1 runs at 6 mA from a one-emitter replica fed 0.33 mA by the PMOS mirror. The replica's base
resistor is 20 times R_b, so both see the same base-current drop and the 20:1 area ratio holds.
M_aux is biased by a one-finger replica fed 85 uA. It draws about 1.55 mA at typical, more than 16
times the replica, because its drain sits at cn (0.66 V) while the replica's sits at its gate
(0.49 V). The cascode base is VCC through an hv PMOS and a 470 ohm, 5 pF filter, so Vce1 is
VCC - Vbe2, 0.45 V at ss_cold and 0.87 V at ff_hot. The whole amplifier draws 8.0 mA, 12.0 mW at
typical (op and wake, tt).

Input match and noise
---------------------

The real part of the input impedance is about 2 pi fT,eff Le. C_be of 0.73 pF sets fT,eff near
25 GHz, so Le of 0.2 nH gives 50 ohm together with rb, re and the coil losses. C_in (1.4 pF) is
larger than the base capacitance, so the series resonance needs only 3 nH for Lg, whose loss is the
largest noise term after Q1. At 3.8 GHz and ss_hot the noise bench lists the source itself at
49 %, Q1's two halves at 15 % each, Lg at 7 %, R_b at 5 % and M_aux at 4 % of the output noise.

Gain and output tap
-------------------

C1 equal to C2 transforms 50 ohm to about 200 ohm at coll. With the 2.3 nH coil's own loss this
gives a loaded Q near 3, so a 4 % shift of the MIM capacitance costs little at the band edges. The
off feedback switch still couples coll to base through about 7 fF and costs 0.3 to 1.5 dB of
high-gain S21, most at ss_cold and 3.8 GHz.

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

At typical the analysis gives eps = -0.16 + 0.29j (make volterra, tt): Q1's intermodulation is
mostly in quadrature with the fundamental. A real-valued post-distorter can remove only the
in-phase part, so the condition has no root, neither with M_aux at cn nor in the cascode-auxiliary
form (M_aux's drain taken to coll through an hv cascode), at any size up to three times ours. The
model puts Q1 alone at -3.4 dBm, 1.9 dB below the transient, and it does not reproduce M_aux's
share: it predicts a 0.4 dB loss where the transient shows a gain. It leaves out the junction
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

The effect at typical, from the iip3_hg bench on the schematic: IIP3 is -0.06 dBm with M_aux biased
(iip3_hg, tt) and -1.49 dBm with vb_aux grounded at the core (make aux-off, iip3_hg, tt).

Low gain
--------

The feedback branch runs from coll to base, with M_sw at the base end. Its blocking capacitors set
the branch's phase so that it loads the base mostly as a conductance. It gives a step of 11.9 to
12.6 dB over the band at typical (sparam, tt) and low-gain IIP3 of +8.4 dBm or more at every
corner (iip3_lg), because the base swing falls with the gain. The channel sits at 0 V through two 100 kohm rhigh, and the gate is fed
through a third with no decoupling, so at RF the gate follows the channel (least gate drive over
the channel 1.47 V at typical and 1.31 V at ss_hot, iip3_lg). The step is met at typical but falls
to 9.77 dB at ss_hot and 3.8 GHz, because it follows the 4.7 dB spread of high-gain S21 over
corners. Holding that spread with a PTAT share in Q1's bias is the next step.

Low-gain S11 is not met: -5.0 dB at typical and -4.6 dB at ff_cold against -7 dB (sparam). A branch between
coll and base loads the base about gm Zbase times harder than it loads the tank, so the gain can
only drop by detuning the series-resonant input. Four attempts, recorded in the design failures,
found no branch, end pair, input match or output tap that holds both modes' S11 under -7 dB.

Bias, wake-up and turn-off
--------------------------

EN and LG are buffered by hv inverters on VCC that trip at 0.65 to 0.72 V. Enabled, an NMOS copy of
the reference diode drives a PMOS diode of ten 5/0.5 um units, whose copies feed the two replicas.
The short PMOS length keeps the mirror gate fast, so the amplifier is within 1 dB of its final gain
28 ns after EN at typical and 34 ns at ss_cold (91 ns in low gain) without any precharge pulse
(wake, wake_lg). No precharge reaches into a leaf.
Every resistor on a leaf's wake path is sized for a short RC instead: R_b with the base capacitance
is about 2 ns, R_g with C_ac about 8 ns, and the feedback branch's capacitors move only with the
base.

Disabled, vb_main and vb_aux go to GND and an rhigh divider (1.15 and 2.1 Mohm) holds vb_casc at
0.65 VCC, so cn sits near 0.55 V and neither HBT sees more than 1.2 V. When EN falls, a self-timed
clamp (rppd timer, 80 to 140 ns over corners) keeps the cn bleed on and pulls vb_casc to 0.71 VCC
through a switched rppd divider, then releases both. Without it, vb_casc would decay through the
weak divider for microseconds while Q2 pulled cn toward 1.2 V. With EN high and no reference, the
100 kohm bleed holds cn at 1.08 V at ff_hot.

Verification
------------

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
       3.8 GHz
   * - noise
     - .noise, source at 290 K
     - nf_hg_max_db, share of each device at 3.8 GHz
   * - op
     - settled transient, then with IREF at 0
     - vce_min_v, vce_max_v, lv_max_v, lv_noref_max_v
   * - stability
     - .sp, 0.1 to 20 GHz, both modes
     - mu_hg_min, mu_lg_min
   * - iip3_hg, iip3_lg
     - two tones at 3.49 and 3.51 GHz, 100 ns window after 100 ns
     - iip3_dbm, vce_peak_v, lv_peak_v, and M_sw's least gate drive in low gain
   * - wake, wake_lg
     - 400 ns from EN rising, -30 dBm at 3.5 GHz, final gain from 300 to 400 ns
     - wake_ns, gain_db, p_mw, lv_peak_v, base error at 200 ns
   * - off
     - settled transient with EN low
     - idd_off_ua, vce_max_v, lv_max_v
   * - en_fall
     - 4 us from EN falling, high gain
     - lv_peak_v (project row lv_peak_enfall), vce_peak_v, settled Vce and cn

The FFT, envelope, stability-factor and noise-share scripts in meas/ are product code with their
own tests. The IP has no clocked logic, so the sign-off check's logic items (a self-checking bench,
an Icarus reset test, the OpenROAD flow and a planted logic fault) do not apply. The SystemVerilog model, its command bench and the layouts come later. The model's
bench must run the two-tone transient in both modes at each corner and hand the IIP3 figures to the
model, and the model's IIP3 must be checked against them as well as its gain.
