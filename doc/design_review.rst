Design review
=============

The plan was reviewed twice before design work, by reviewers who had no part in it and who worked
concrete cases through it by hand. Each finding below names its failing case, its severity, what was
done about it and the test or run that covers it. "Run" means the covering bench has been simulated
at the corners named and the figure is in the results of the sign-off configuration; "not yet run"
means the bench or make target does not exist yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - High-gain S21 at ss_hot and 3.8 GHz. The MIM capacitors at their worst case pull the tank
       4% low, gm falls to 0.84 of typical because IREF holds Ic, and the input resonance moves. A
       design with 15 dB at typical lands at 9.4 to 11.7 dB.
     - serious
     - The typical gain is set near 20 dB at 3.5 GHz and the tank is loaded to a Q near 3 with C1
       equal to C2, so the band edges lose little when the tank moves.
     - sparam at all five corners, with S21 at 3.3 and 3.8 GHz printed (run). Passives against
       transistors crossing: not yet run.
   * - DR-2
     - Low-gain S11 with the feedback resistor from coll to base. The collector lags the base by
       about 90 degrees, so the resistor loads the base like an inductor and S11 comes out near
       -5 dB.
     - serious
     - The ends and both blocking capacitors came from sweeps over all corners and the six band
       frequencies. coll to base was kept, since every other pair left low-gain mu under 1. No
       fix reaches -7 dB in low gain: the row is open at -4.6 dB after four recorded attempts.
     - sparam in both modes at every corner (run). Zin on a Smith chart: not yet run.
   * - DR-3
     - Gain step at the band edges. The high-gain tank rolls off faster than the low-gain one, so
       the step falls to 7 to 14 dB over corners with a fixed feedback resistor.
     - serious
     - The step is budgeted at 10.5 to 13.5 dB at every corner and frequency. It is met at
       typical, but the high-gain spread (15.8 to 20.5 dB) is not held yet, so ss_hot falls under
       10 dB at 3.8 GHz. The row is open until a PTAT share holds the spread.
     - sparam, gain_step_db at six frequencies and five corners (run).
   * - DR-4
     - Noise figure with Le of 0.45 nH. Collector shot noise grows as (f/fT,eff) squared, giving
       6.2 to 6.6 dB at ss_hot and 3.8 GHz. M_aux adds 0.1 to 0.5 dB at cn.
     - serious
     - Le is 0.2 nH and C_be 0.73 pF, Q1 has 20 emitters (rb plus re near 7.5 ohm), M_aux's gm is
       held near 20 mS.
     - noise at every corner, with each device's share of the output noise at 3.8 GHz in the log
       (run).
   * - DR-5
     - Cancellation. With M_aux diode-connected at cn its cubic is compressive, and Q1's net cubic
       changes sign between corners through the base feed at 20 MHz and 7 GHz.
     - moderate
     - The Volterra analysis in the design description sets the form and size of M_aux. It finds
       Q1's IM3 mostly in quadrature, so no root at 20 mS or less in either form. The diode form is
       kept, biased at the noise limit, and the base feed is made low-impedance at 20 MHz (R_b of
       1 kohm).
     - iip3_hg at every corner (run); make aux-off and make volterra at tt (run). IIP3 against
       input power from -36 to -24 dBm with the aux on and off: not yet run.
   * - DR-6
     - Wake-up at ss_cold. 1 dB of gain needs Q1's base within 3.4 mV, and C_f2 charging through
       R_b and the channel rhigh leaves a 60 ns pole: 255 to 322 ns from EN.
     - serious
     - R_b is 1 kohm, about 2 ns with the base capacitance. C_f2 moves the feedback channel by
       about 0.4 V at enable and the channel rhigh return it in about 150 ns, but in high gain the
       switch is off, and in low gain the base is within 0.45 mV of its final value 200 ns after EN
       at every corner (wake_lg).
       No precharge reaches into a leaf (see DR-13).
     - wake and wake_lg at every corner, with the base error at 200 ns printed (run).
   * - DR-7
     - CI time. About 100 runs; a 1 us transient at 3.5 GHz is 70k to 220k points.
     - moderate
     - Wake transients stop at 400 ns, with the final gain from 300 to 400 ns.
     - The whole sign-off run is timed in CI (run). The 1 us wake make target: not yet run.
   * - DR-8
     - Disabled at 1.65 V with vb_casc at ground. Q2 holds Vce = VCC, over the card's 1.6 V.
     - serious
     - While disabled, an rhigh divider under 1 uA holds vb_casc near 0.65 VCC.
     - off at every corner, rows vce_off_max and lv_off_max (run).
   * - DR-9
     - Low gain at ss_cold with -20 dBm tones. With M_sw's gate held at VCC, the channel's
       envelope eats the overdrive and IIP3 falls to about -3 dBm.
     - serious
     - M_sw's gate is fed through a 100 kohm rhigh with no decoupling, so it follows the channel.
       Ron is 21 to 58 ohm, more than the plan's 10 % of R_f, and counts in the feedback
       resistance.
     - iip3_lg at every corner, with M_sw's least gate drive printed (run). Slow models at 1.65 V:
       not yet run.
   * - DR-10
     - EN high with IREF open at ff_hot. Q1 and M_aux are off and cn climbs to VCC minus a
       leakage-level Vbe, 1.15 to 1.24 V.
     - moderate
     - An EN-switched 100 kohm rhigh bleed from cn to GND.
     - op with IREF at 0 (row lv_noref) and wake's lv peak (row lv_peak_wake), every corner (run).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - EN falling at ff_hot. Q1, M_aux and the bleed stop within nanoseconds, while vb_casc decays
       from VCC through the weak divider for microseconds. Q2 pulls cn toward 1.2 V, M_aux's drain
       limit, after every receive slot. No bench starts enabled and then disables.
     - serious
     - After EN falls, a self-timed interval keeps the bleed on and pulls vb_casc to its off level
       through a stronger switched divider (lna_bias).
     - en_fall at every corner, project row lv_peak_enfall (run).
   * - DR-12
     - The model's IIP3 would be a typed constant, and the only model row compares high-gain S21,
       so a wrong or sign-flipped IIP3 passes.
     - moderate
     - Not built yet. The model's command bench must run the two-tone transient in both modes at
       the same corner and pass the IIP3 figures to the model, and the model's IIP3 must be
       checked against them.
     - Listed in signoff/pending with the model.
   * - DR-13
     - The precharge pulse is made in lna_bias but has no port into the leaves whose resistors it
       was to short, and a single active-high line would not turn on an hv NMOS at the base level
       at ss_cold.
     - moderate
     - No precharge reaches a leaf. Every resistor on a leaf's wake path is sized for a short RC
       instead (R_b 1 kohm, R_g 5 kohm), and lna_bias needs no precharge pulse at all, because its
       short-channel PMOS mirror starts in a few nanoseconds.
     - wake and wake_lg at ss_cold, base error at 200 ns (run).
