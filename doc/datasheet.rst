LNA for 3.3 to 3.8 GHz, IHP SG13G2
==================================

A low-noise amplifier for the receiver of a sub-6 GHz 5G TDD transceiver. An npn13G2 cascode with
inductive emitter degeneration gives 14.8 dB of gain and a 3.1 dB noise figure at typical. An
sg13_lv NMOS at the cascode node cancels part of the third-order intermodulation, for a high-gain
IIP3 of +2.9 dBm. A static LG pin switches in a 12 dB lower gain with the input still matched, and
the amplifier is usable 16 to 31 ns after EN. It draws 7.8 mA
from 1.5 V and about 1 uA while disabled. While disabled its input is shorted on chip, so it takes
+10 dBm from its own transmitter in a transmit slot. The three coils are off the core, as lumped
parts with a Q of 10.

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - RFIN
     - input
     - 50 ohm, no DC
     - RF input, through the external Lg (3.0 nH); shorted to GND on chip while EN is low
   * - RFOUT
     - output
     - 50 ohm, no DC
     - RF output, from the capacitive tap
   * - VCC
     - supply
     - 1.35 to 1.65 V
     - supply, also the collector feed through the external Lc (1.98 nH)
   * - GND
     - supply
     - 0 V
     - ground, also the emitter return through the external Le (0.36 nH)
   * - EN
     - input
     - 0 or 1.08 to 1.32 V
     - high enables the amplifier
   * - LG
     - input
     - 0 or 1.08 to 1.32 V
     - high selects low gain; static while enabled; may stay high while disabled
   * - IREF
     - input
     - 50 uA into the pin
     - reference current, sunk at all times; the pin sits at 0.65 to 0.83 V

Absolute maximum ratings
------------------------

These are the limits that the benches covered. Nothing was simulated beyond them. An RF rating is
the largest input for which every stress figure stays inside its limit: peak Vce of Q1 and Q2
1.6 V, Q1's reverse base-emitter voltage 1.0 V, every sg13_lv terminal 1.2 V and the RF path's
sg13_hv NMOS 3.3 V. Each row names the limit that set it and the corners it was run at.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Set by
     - Run
   * - VCC
     - 1.65 V
     -
     - every bench at ff_cold and ff_hot, and the crossings (slow models at 1.65 V)
   * - EN, LG
     - 1.32 V
     -
     - every bench at 1.2 V, and the crossings with 1.08 V under a 1.65 V VCC
   * - VCC ramp from 0 with EN low
     - 1 us or slower
     - peak Vce 1.33 V at ff_cold
     - powerup at the five corners, extracted
   * - RF input, high gain, two tones 20 MHz apart
     - -21.5 dBm a tone (-20.0 dBm at tt)
     - Q2's peak Vce, at ff_cold
     - make tone-sweep at the five corners, to 0.5 dB, extracted
   * - RF input, low gain, two tones 20 MHz apart
     - -8.0 dBm a tone (-6.5 dBm at tt)
     - Q2's peak Vce, at ff_cold
     - make tone-sweep at the five corners, to 0.5 dB, extracted
   * - Temperature
     - -40 to 85 C
     -
     - every bench

The two-tone ratings are lowest at ff_cold, where the gain is highest. The level at each corner,
with M_aux biased, is -20.0 dBm (tt), -20.5 dBm (ss_cold), -17.5 dBm (ss_hot), -21.5 dBm (ff_cold)
and -19.0 dBm (ff_hot) in high gain, and -6.5, -6.5, -1.0, -8.0 and -6.5 dBm in low gain. Q2's
peak Vce sets every one of them. The specification's two-tone tests sit 8.5 and 12.0 dB below the
ratings.

The transceiver's own transmitter reaches RFIN through the T/R switch, so the CW ratings below
cover a strong signal in each state. The search for them at every corner (make cw-limits, bursts
of 20 ns disabled and 80 ns enabled, then a held slow node for the disabled states) takes about
15 CPU-hours and has not been completed. The table gives what was run, each with its corner. The
enabled rows are from the final core. The disabled rows' hold and release runs at ss_hot were made
with C_t at 0.8 pF, before it was enlarged to 1.35 pF, and were not repeated; off_cw, which the
sign-off runs on the final core, gives the 3.5 GHz row its peak figures. Where an earlier search (peak Vce only, tt, ss_hot and ff_cold) found one corner
lowest, that corner was run again with all four limits.

.. list-table::
   :header-rows: 1

   * - State
     - Frequency
     - Largest CW at RFIN
     - Set by
     - Run
   * - High gain
     - 2.6 / 3.5 / 5.0 GHz
     - -12.0 / -16.0 / -8.5 dBm
     - Q2's peak Vce
     - ff_cold, 80 ns bursts, to 0.5 dB
   * - Low gain
     - 2.6 / 3.5 / 5.0 GHz
     - -3.0 / -2.0 / +1.5 dBm
     - Q2's peak Vce
     - ff_cold, 80 ns bursts, to 0.5 dB
   * - Disabled, LG low or high
     - 3.5 GHz
     - +10 dBm
     - none reached: peak Vce 1.15 V and reverse Vbe 0.66 V in a 50 ns burst; 1.27 V of Vce
       with vb_casc held at its end value
     - off_cw at the six sign-off corners, and the hold study at ss_hot (LNA design, Input mute)
   * - Disabled, LG low or high
     - 5.0 GHz
     - below +13 dBm, not found
     - Q1's reverse Vbe and Q2's Vce after a long slot
     - ss_hot: +15.0 dBm holds for a 20 ns burst (reverse Vbe 0.97 V), but released from the end
       of a long slot it gives 1.08 V of reverse Vbe and 1.75 V on Q2. At +13 dBm vb_casc was
       still sinking at 0.58 V when the run was stopped (Q2 1.50 V, reverse Vbe 0.76 V there)
   * - Unpowered (VCC at 0 V, EN low)
     - any
     - no power allowed
     - Q1's reverse Vbe
     - the input mute needs VCC; +10 dBm reverses Q1's junction by 0.76 to 1.19 V (earlier search)

LG low and LG high leave the disabled core the same, because the gain switch's gate is held low
while EN is low. The transmitter must stay off until VCC has reached 1.35 V, and while the
amplifier is disabled it must stay under +10 dBm at 3.5 GHz and well under +13 dBm at 5.0 GHz.
The five-corner CW search and the disabled 2.6 GHz figure are open (What was not run).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VCC
     - 1.35 to 1.65 V
   * - Temperature
     - -40 to 85 C
   * - IREF
     - 50 uA from the chip's reference
   * - EN and LG high level
     - 1.08 to 1.32 V, from a logic supply independent of VCC
   * - Source and load
     - 50 ohm
   * - Lg, Le, Lc
     - 3.0, 0.36 and 1.98 nH with a Q of at least 10 at 3.5 GHz
   * - Coil DC resistance
     - 5 to 100 % of the coil's loss at 3.5 GHz (Le 0.04 to 0.79 ohm, Lc 0.22 to 4.3 ohm) (low
       gain conditionally stable at 5 %, see below)

The characteristics below are at the top of the coil DC resistance range, with the whole loss in
series. At 5 % Q1 runs 6 to 16 % higher (6.3 mA at tt), power at tt is 12.5 mW, and every row
still holds except stability in low gain, which fails there: mu falls below 1 below the band, so
with such coils low gain is only conditionally stable. The tightest are the gain step, 13.43 dB at
ff_cold, and the noise figure, 4.15 dB at ss_hot (make coil-dc at the five corners on the final
core, extracted, as described in LNA design, Coil DC resistance).

Electrical characteristics
--------------------------

Typical is tt (1.5 V, 27 C). Worst is the least favourable of the six sign-off corners: tt, ss_cold
and ss_hot at 1.35 V, ff_cold and ff_hot at 1.65 V (cold -40 C, hot 85 C), and ss_hot_bcs_rc, the
slow MOS and HBTs of ss_hot against best-case resistors and capacitors. "Extracted" means the four
core leaves from their drawn layouts with lna_bias as a schematic. Frequencies are 3.3 to 3.8 GHz
unless stated.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Typical
     - Worst
     - Limit
     - Run
   * - Gain (S21), high gain
     - band minimum
     - 14.8 dB
     - 13.2 dB (ss_hot_bcs_rc, 3.3 GHz)
     - at least 12 dB
     - sparam, extracted
   * - Gain step, high to low
     - at 3.3 to 3.8 GHz in 0.1 GHz steps
     - 11.8 to 12.8 dB
     - 10.4 dB (ss_hot_bcs_rc), 13.6 dB (ff_cold)
     - 10 to 14 dB
     - sparam, extracted
   * - Noise figure, high gain
     - band maximum, source at 290 K
     - 3.1 dB
     - 4.05 dB (ss_hot, 3.8 GHz)
     - at most 5.0 dB
     - noise, extracted
   * - Input match S11, high gain
     - band maximum
     - -9.7 dB
     - -7.9 dB (ss_hot_bcs_rc)
     - at most -7 dB
     - sparam, extracted
   * - Input match S11, low gain
     - band maximum
     - -9.2 dB
     - -8.3 dB (ss_cold)
     - at most -7 dB
     - sparam, extracted
   * - Output match S22, high gain
     - band maximum
     - -7.2 dB
     - -5.2 dB (ff_cold and ff_hot, 3.3 GHz)
     -
     - sparam, extracted
   * - Output match S22, low gain
     - band maximum
     - -2.7 dB
     - -2.4 dB (ff_cold)
     -
     - sparam, extracted
   * - Reverse isolation S12, high gain
     - band maximum
     - -34.1 dB
     - -32.9 dB (ff_cold)
     -
     - sparam, extracted
   * - Reverse isolation S12, low gain
     - band maximum
     - -21.9 dB
     - -21.7 dB (ss_cold)
     -
     - sparam, extracted
   * - IIP3, high gain
     - tones at 3.49 and 3.51 GHz, -30 dBm each
     - +2.9 dBm
     - +0.56 dBm (ss_cold)
     - at least -8 dBm
     - iip3_hg, extracted
   * - IIP3, high gain, mismatch
     - 16 fixed-seed samples at tt and ss_hot
     - see the typical above
     - +0.47 dBm (ss_hot)
     - at least -8 dBm
     - iip3_hg, extracted
   * - IIP3, low gain
     - tones at 3.49 and 3.51 GHz, -20 dBm each
     - +9.9 dBm
     - +7.4 dBm (ss_hot_bcs_rc)
     - at least 0 dBm
     - iip3_lg, extracted
   * - 1 dB compression, two tones
     - high gain / low gain, per tone
     - -16.2 dBm / above -5 dBm
     - -16.5 dBm (ss_cold) / -6.2 dBm (ss_hot)
     -
     - make tone-sweep at the five corners, extracted
   * - Wake-up, high gain
     - EN to gain within 1 dB of final, -30 dBm at 3.5 GHz
     - 29.7 ns
     - 29.7 ns (tt)
     - at most 200 ns
     - wake, extracted
   * - Least Vce of Q1 and Q2 after wake-up
     - from the 1 dB time to 400 ns after EN, high gain / low gain
     - 0.64 / 0.65 V
     - 0.434 / 0.439 V (ss_cold)
     - at least 0.4 V
     - wake, wake_lg, extracted
   * - Wake-up after a transmit burst
     - +10 dBm CW at 3.5 GHz into RFIN for 50 ns with EN low, EN 4 ns after it ends
     - 29.8 ns
     - 29.8 ns (tt)
     - at most 200 ns
     - off_cw, extracted
   * - Wake-up, low gain
     - as above
     - 18.2 ns
     - 30.9 ns (ss_hot)
     - at most 200 ns
     - wake_lg, extracted
   * - Supply power, high gain
     - tt only
     - 11.7 mW (7.8 mA)
     - not a row at other corners
     - at most 16 mW at tt
     - wake, extracted
   * - Supply current, disabled
     - 85 C
     - 0.60 uA
     - 1.13 uA (ff_cold and ff_hot)
     - at most 2 uA (stretch)
     - off, extracted
   * - IREF current, disabled
     - sunk at all times
     - 50 uA
     - 50 uA
     - 
     - off, extracted
   * - Stability factor mu
     - 10 MHz to 50 GHz, both modes, vb_casc route 150 um or 500 um (0.5 nH); coils' DC
       resistance at 100 % of their loss; fails in low gain at 5 %
     - 1 + 2e-6 (10 MHz)
     - 1 + 2e-6 (10 MHz)
     - at least 1
     - stability, stability_feed, extracted
   * - Stability factor mu, far above the band
     - 15 MHz to 150 GHz, both modes, 40 pH in C_cb's ground and 5 pH in the snubbers' (see
       Layout); coils' DC resistance at 100 % of their loss; fails in low gain at 5 %
     - 1.0011 above 10 GHz
     - 1.0007 above 10 GHz (ff_cold, 131 GHz)
     - at least 1
     - stability_150, extracted
   * - Model gain against transistors
     - high gain / low gain, 3.5 GHz
     - below 0.001 dB in both
     - 0.0004 dB / 0.0003 dB (ss_hot_bcs_rc)
     - at most 0.5 dB
     - model, model against extracted
   * - Off-state feedthrough
     - EN low, 3.5 GHz
     - -46 dB
     - -43 dB (ss_hot)
     -
     - wake before EN at the five corners (make curves), extracted

Layout
------

The four core leaves are drawn (picture below) and the bias generator is a schematic, so the macro
that joins them is not drawn yet. Two grounds in lna_main must be tied to the macro's ground where
they come out, because the stability far above the band depends on them. C_cb's bottom plate
(gnd_cb) leaves on two Metal5 tabs beside the end of the plate, and the rows hold with up to 80 pH
between them and the ground. The snubbers at Q2's base return through a TopMetal2 sheet (gnd_sn)
whose port sits beside the lead from the base hub, and the rows hold with up to 7.5 pH there but
not with 10 pH (stability_150 at the five corners with those values, run once).

Curves
------

S21 and S11 over 3 to 4 GHz in both modes at the five corners (curves_sparam, extracted). The
grey band is 3.3 to 3.8 GHz and the dotted lines are the specification's limits.

.. image:: sparam.png

S21 from 1 to 10 GHz in both modes at the five corners (curves_s21_wide, extracted), with the band
and limit marked as above and thin lines at 2.6 and 5.0 GHz. At tt the high-gain S21 is 9.8 dB at
2.6 GHz and 7.4 dB at 5.0 GHz, which is 5.0 and 7.4 dB under its band minimum of 14.8 dB on this
curve's frequency grid. At ff_cold, the worst corner at 5.0 GHz, S21 is 10.6 dB at 2.6 GHz and
10.3 dB at 5.0 GHz, 4.9 and 5.2 dB under its band minimum of 15.5 dB. The least rejection at
2.6 GHz is at ss_cold, 4.1 dB under its band minimum. In low gain S21 is within 0.6 dB of its band
minimum at 2.6 GHz and 1.6 to 2.0 dB under it at 5.0 GHz.

.. image:: s21_wide.png

High-gain noise figure over the band at the five corners, source at 290 K (curves_noise, .noise,
extracted).

.. image:: nf.png

Gain and IIP3 against input power, two tones 20 MHz apart about 3.5 GHz, in both modes with the
auxiliary transistor biased and with its gate grounded, at tt (make tone-sweep, extracted). In high
gain the intercept holds within 0.2 dB up to -25 dBm a tone (0.3 dB at ss_cold). Above that the cascode runs out of Vce
and the intercept read from the products is no longer meaningful.

.. image:: tone_sweep.png

Gain at 3.5 GHz against time after EN rises, -30 dBm input, at the five corners (wake and wake_lg,
extracted, make curves). In the 4 ns before EN the output sits 46 dB under the input at tt and
43 dB at ss_hot (the least of the five corners). The low-gain envelope overshoots its final gain
by up to 2.3 dB and the high-gain one by 1.1 dB, both at ss_hot, before they settle.

.. image:: wake.png

The drawn core leaves (make layouts): lna_main, lna_aux, lna_gainsw and lna_tap.

.. image:: layout.png

The curves are written by doc/plot_datasheet.py from the runs of make curves and make tone-sweep;
the layout picture by doc/plot_layout.py.

Model
-----

The chip's simulations use model/lna.sv, a real-number model with complex-envelope RF ports (the
incident wave at RFIN and the wave into 50 ohm at RFOUT, about the carrier rf_freq). Its parameters
for each corner are in model/params. Its S21 is composed from block runs from 1 to 10 GHz, and
agrees with the whole amplifier's S21 (curves_s21_wide, 100 MHz steps) within 0.0005 dB in both
modes at every sign-off corner (model, extracted). A carrier outside 1 to 10 GHz stops the simulation with an
error. While EN is low the model ignores LG, which may then be undriven or unknown. Its IIP3 and
wake-up terms are fitted to the iip3_hg, iip3_lg, wake and wake_lg runs of each corner, so its IIP3
within 0.03 dB and its wake-up time within 0.9 % of those runs are fit residuals and not checks.

The model was checked at conditions it was not fitted on, against transistor runs of the same
corner (the gain off the band in both modes from model, the rest in high gain from model_dynamics,
at the six sign-off corners, extracted). The worst differences are:

.. list-table::
   :header-rows: 1

   * - Condition
     - Model against transistors
     - Limit
   * - Small-signal S21 at 2.6 and 5.0 GHz, high and low gain
     - 0.0003 dB (low gain at 5.0 GHz, ss_hot_bcs_rc)
     - 1 dB
   * - Output tones, two tones of -40 dBm
     - 0.05 dB (ff_hot)
     - 1 dB
   * - Third-order products, two tones of -40 dBm
     - 0.19 to 1.04 dB, and 3.48 dB at ff_hot on the weaker sideband, 41.9 dB over the run's
       floor there, missed
     - 3 dB
   * - Output tones, two tones of -20 dBm
     - 0.18 dB (ff_hot)
     - 1 dB
   * - Third-order products, two tones of -20 dBm
     - model 2.8 dB (ss_cold) to 22.8 dB (ff_hot) low, missed at five corners
     - 3 dB
   * - Wake-up time in the second slot of EN, 500 ns on and 500 ns off
     - 1.51 % (ss_hot)
     - 15 %

The model can be used for small-signal gain from 1 to 10 GHz, and for wake-up and intermodulation
in the band up to about -25 dBm a tone. Above that its products are too low because it does not
model the cascode running out of Vce. Its cubic and wake-up terms come from runs at 3.5 GHz and
were not checked at other carriers. A blocker study can therefore take a blocker's small-signal
gain from the model, but needs the transistors for compression and intermodulation. The model does
not cover the disabled supply current, the off-state feedthrough, the reflection at RFIN or the
noise.

What was not run
----------------

* Single-tone compression. The compression points above are two-tone figures, per tone.
* Noise figure in low gain, and noise in any transient.
* The CW ratings at every corner and in every state (make cw-limits). Only the rows of the CW
  table above were run, and the disabled state at 2.6 GHz was not rated.
* Supplies above 1.65 V or below 1.35 V, temperatures outside -40 to 85 C, and VCC ramps faster
  than 1 us.
* Inductance and resistance of the drawn wiring, which extraction does not give (hand estimates
  are in the design description, Layout). The bias generator is simulated as a schematic.
* Density and antenna checks on the drawn leaves.
* ESD. The RF pins have no protection in this IP.
* A bypass mode. It is planned but not built (LNA design, Bypass mode).
