Design review
=============

The plan was reviewed twice before design work, by reviewers who had no part in it and who worked
concrete cases through it by hand, and the first transistor-level cut once more by simulation. Each finding below names its failing case, its severity, what was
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
       transistors: make crossings (run once, outside CI).
   * - DR-2
     - Low-gain S11 with the feedback resistor from coll to base. The collector lags the base by
       about 90 degrees, so the resistor loads the base like an inductor and S11 comes out near
       -5 dB.
     - serious
     - The ends and both blocking capacitors came from sweeps over all corners and the six band
       frequencies. coll to base was kept, since every other pair left low-gain mu under 1. A
       second branch loading the tank takes part of the step (DR-14), and low-gain S11 is -8.3 dB
       or better.
     - sparam in both modes at every corner (run). Zin on a Smith chart: not yet run.
   * - DR-3
     - Gain step at the band edges. The high-gain tank rolls off faster than the low-gain one, so
       the step falls to 7 to 14 dB over corners with a fixed feedback resistor.
     - serious
     - The step is budgeted at 10.5 to 13.5 dB at every corner and frequency. The load branch makes
       part of it a ratio of resistances, and it is 10.4 to 13.6 dB on the drawn core (DR-15).
     - sparam, gain_step_db at six frequencies and the six sign-off corners (run).
   * - DR-4
     - Noise figure with Le of 0.45 nH. Collector shot noise grows as (f/fT,eff) squared, giving
       6.2 to 6.6 dB at ss_hot and 3.8 GHz. M_aux adds 0.1 to 0.5 dB at cn.
     - serious
     - Q1 has 20 emitters (rb plus re near 7.5 ohm) and M_aux's gm is held near 20 mS. Le is
       0.36 nH with C_be 0.75 pF, chosen with the low-gain branches (DR-14); NF is 3.83 dB at
       ss_hot and 3.8 GHz.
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
       input power from -40 to -20 dBm with the aux on and off: make tone-sweep (run once).
   * - DR-6
     - Wake-up at ss_cold. 1 dB of gain needs Q1's base within 3.4 mV, and C_f2 charging through
       R_b and the channel rhigh leaves a 60 ns pole: 255 to 322 ns from EN.
     - serious
     - R_b is 1 kohm, about 2 ns with the base capacitance. C_f2 lifts the feedback channel at
       enable, and the precharge pulse holds the channel at 0 V while C_f2 charges (DR-16).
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
     - M_sw's gate is fed through a 20 kohm rhigh with no decoupling, so it follows the channel.
       Ron counts in the feedback resistance, and the load branch carries part of the step.
     - iip3_lg at every corner, with M_sw's least gate drive printed (run). Slow models at 1.65 V:
       make crossings (run once, outside CI).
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
     - The pulse reaches lna_gainsw only, where it turns on two hv NMOS that pull the feedback
       channel's ends to GND, so their gates see the full VCC. The other leaves' resistors are
       sized for a short RC instead (R_b 1 kohm with the base, R_g 1 kohm with C_ac). See DR-16.
     - wake and wake_lg at every corner, base error at 200 ns (run).

Review of the first cut
-----------------------

The transistor-level first cut was reviewed by simulation against the specification. The fixes
below changed lna_bias, lna_gainsw and the input network, and were made before the core leaves
were drawn, except the gain switch's precharge switches, which were added to its drawing after.
The figures are from the extracted core with lna_bias as a schematic unless a run says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - Low-gain S11 was left at -4.6 dB with the input network searched only along Lg and C_in.
       A linear study with Le and C_be moved reached -7.7 to -8.0 dB at typical, at 10.0 to 10.7 dB
       of step.
     - serious
     - Le, Lg, C_in, C_be, the tap, Lc and the low-gain branches were searched together at all
       five corners. One coll-to-base branch still left S11 at -5.2 dB for a step of 8.1 to 11.3 dB,
       so a second branch enabled by the same gate loads the tank (C_t, R_t, M_t). Low-gain S11 is
       -8.3 dB or better (design description, Low gain; design failures, attempts 5 to 7).
     - sparam at every corner, rows s11_lg, s11_hg and gain_step (run, extracted).
   * - DR-15
     - Gain step 9.77 dB at ss_hot and 3.8 GHz. High-gain S21 spreads 4.7 dB over corners, as IREF
       holds Ic while gm falls with temperature and M_sw's Ron moves from 21 to 58 ohm.
     - serious
     - A study with a fully PTAT bias moved S21 only 0.5 dB at ss_hot and ff_cold, so the spread
       is process and no PTAT loop was added. The load branch makes part of the step a ratio of
       the tank's resistance to R_t, and the step is 10.4 to 13.6 dB at every sign-off corner and
       band frequency. High-gain S21 spreads 13.2 to 16.8 dB (3.6 dB), so the 2.5 dB aim is missed.
     - sparam, gain_step_db at six frequencies and the six sign-off corners (run, extracted).
   * - DR-16
     - No precharge, although the specification asks for one. The gain switch's nodes return in
       150 ns and set the 91 ns low-gain wake-up at ss_cold.
     - moderate
     - A self-timed pulse after EN doubles the mirror currents while vb_main and vb_aux charge
       (the replica clamps vb_main within 28 mV of its final level) and pulls the feedback
       channel's ends to GND while C_f2 charges from vb_main. The channel holds are 10 kohm, not 100 kohm. vb_casc settles through 470 ohm
       in 2.4 ns and needs none. High gain is within 1 dB in 21 to 29 ns and low gain in 17 to 29 ns, against 34 and
       91 ns at ss_cold before.
     - wake and wake_lg at every corner (run, extracted).
   * - DR-17
     - VCC ramping from 0 to 1.65 V in 1 us with EN low at ff_cold. The 1.15 and 2.1 Mohm divider
       charges C_casc with a 2.8 us time constant, so vb_casc is at 0.17 V at the end of the ramp
       and Q2's Vce peaks at 1.645 V, over the card's 1.6 V for up to 3.7 us.
     - serious
     - C_casc is split in the divider's ratio, 1.75 pF to GND and 3.25 pF to VCC, so vb_casc
       follows the ramp. Peak Vce is 1.29 V at ff_cold.
     - powerup at every corner, project rows vce_peak_powerup (at most 1.6 V) and lv_peak_powerup
       (at most 1.2 V) (run).
   * - DR-18
     - LG held at 1.08 V while VCC is 1.65 V and EN is low. The LG inverter's PMOS conducts into
       its NMOS, and the disabled current at ff_hot is 2.36 uA against the 2 uA stretch row.
     - moderate
     - The LG inverter's supply is switched off with EN and its output held low while disabled.
       The disabled current is 1.13 uA at ff_hot, the same with LG low or high.
     - off at every corner, with LG low and then held at 1.08 V (run).
   * - DR-19
     - M_ref sinks IREF at all times, so the IP draws 50 uA from the chip's reference while
       disabled, beside about 1 uA from VCC.
     - minor
     - Kept and stated in the pin table and the results. Gating the sink would leave the pin at
       the reference's compliance while disabled and slow the mirror at wake-up.
     - off prints iref_off_ua (50 uA) and the pin voltage beside idd_off_ua at every corner (run).
   * - DR-20
     - Large signals at tt. High-gain IIP3 is flat from -40 to -30 dBm a tone but falls to
       -5.3 dBm at -25 dBm and -8.5 dBm at -20 dBm, where peak Vce reaches 1.47 and 1.96 V.
     - moderate
     - The tone level is swept in both modes with M_aux on and off at tt and ss_hot, and the 1 dB
       compression point and the largest input with peak Vce under 1.6 V are recorded
       (design description, Large signals).
     - make tone-sweep (run once, outside CI).
   * - DR-21
     - The two-tone and wake benches look only at their tone bins, and mu is only 1.0003 at 0.1 GHz.
       An oscillation out of the band would pass every row.
     - moderate
     - meas/spectrum.py finds the largest line between 50 MHz and 20 GHz that no product of the
       tones up to ninth order explains, in each two-tone and wake window. The tones are at least
       115 dB above it at every corner.
     - project rows spur_hg, spur_lg, spur_wake_hg and spur_wake_lg, at least 40 dB (run).
   * - DR-22
     - The PMOS mirror copies (m = 10, 66 and 17) each take one mismatch draw, and at ss_cold
       M_pmain has 0.45 V across it against 0.88 V on its diode, so the copy ratio moves with the
       corner.
     - moderate
     - The units are repeated instances, each with its own draw. The copy error was measured at
       2.6 % at ss_cold and the auxiliary-to-main ratio moves 0.6 % over corners, so the mirror was
       left at L = 0.5 um to keep its gate fast (design description, Operating point).
     - iip3_hg_mismatch, 16 samples at tt and ss_hot (run); make mismatch-corners at the other
       three corners (run once, outside CI).

Review of the bypass plan
-------------------------

The bypass plan (design description, Bypass mode) was reviewed by a reviewer who had no part in it
and who was given only the specification and the plan. The reviewer backed each finding with hand
calculations and small ngspice runs of kit devices around a stand-in for the amplifier, not the
project's circuit. Because the bypass was not built (make bypass-study found no placement that holds
the high-gain rows), the fixes below are what a built bypass must take over; none is covered by a
bench yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - High gain at ss, 85 C and 1.35 V with 800 um M_in and M_out. One such switch loses 1.1 dB at
       tt and 1.4 dB at ss at 3.5 GHz with 10 um fingers (0.55 and 0.77 dB with 2 um fingers),
       against 0.32 dB from its DC resistance, because the card's gate resistance counts. M_in's
       loss adds to the noise figure, so M_in and M_out use up the 1.2 dB NF and 1.45 dB S21
       margins.
     - blocking
     - Switch losses budgeted from AC runs at the worst corner, with 2 um fingers and a gate
       resistor each. make bypass-study with those switches around the extracted core showed
       2.4 dB (tt) and 3.3 dB (ss_hot) of high-gain S21 lost to M_in and M_out. This is why the
       bypass was not built.
     - make bypass-study, tt and ss_hot (run once, outside CI). NF with the switches not run.
   * - DR-24
     - BYP rising or falling at ff and -40 C. With 24 ns gate time constants and no ordering, the
       tee can close while the amplifier is still biased. RFIN and RFOUT are then tied with a loop
       gain near +9 dB, and an oscillation burst is likely (estimate).
     - major
     - Break before make in the logic: the amplifier's enable, M_in and M_out first, then the tee
       series switches, and the reverse on BYP falling. The mode-change bench looks for growing
       ringing with and without a tone.
     - not yet run (the bypass is not built).
   * - DR-25
     - Bypass, or EN low, at VCC 1.65 V. With both HBT bases at 0 V, cn falls near 0 V and Q2's Vce
       is 1.65 V, over the card's 1.6 V, before any signal; a -10 dBm tone coupled through M_out's
       off capacitance lifts the peak to 1.70 V.
     - major
     - In bypass, hold the cascode base as lna_bias does when disabled (the divider keeps vb_casc
       at 0.65 VCC, so cn sits near 0.55 V; off, at ff_cold, worst 1.13 V, extracted), and run the
       bypass two-tone at 1.65 V. The stand-in's clamped bases do not match lna_bias's disabled
       state, which the off bench covers.
     - off (run) for the disabled state; the bypass two-tone not yet run.
   * - DR-26
     - Bypass insertion loss with 10 um fingers: 3.1 to 3.5 dB at tt and 3.7 to 4.1 dB at ss and
       85 C in the stand-in, over the plan's 3 dB. The tee alone takes 2.3 dB.
     - major
     - 2 um fingers (1.6 to 2.4 dB in the stand-in). On the drawn core the loss depends on the
       placement, 3.2 to 18.4 dB (design description, Bypass mode).
     - make bypass-study (run once, outside CI).
   * - DR-27
     - The plan's row "peak voltage on any switch terminal at most 1.2 V" fails by construction:
       the tee's gates sit at VCC and ride on the signal to 2.1 V at +4 dBm.
     - minor
     - Rows split by device: hv switches against their own rating, sg13_lv terminals at 1.2 V,
       HBT Vce at 1.6 V.
     - not yet run (the bypass is not built).
   * - DR-28
     - The plan's large-signal argument assumes off gates at GND at RF. They float through rhigh,
       which keeps an on switch's loss at 1.1 dB (4.6 dB with the gate AC-grounded). With a small
       gate resistor an off switch conducts 0.5 mA at -0.4 V (ff, 85 C), near +2 dBm.
     - minor
     - Gate resistors of at least 5 kohm and bounded above by the mode-change time, and a row for
       compression and peak voltages at the stated largest input.
     - not yet run (the bypass is not built).
   * - DR-29
     - EN low and BYP low: the output of the supply-switched BYP inverter floats, and a stage that
       reads it can sit at mid-rail and draw up to 12 uA at ff and 85 C, over the 2 uA stretch row.
       The plan also gives the tee's shunt switch as on whenever the bypass is off, which contradicts
       "EN low turns everything off".
     - minor
     - Every reader of a switched-supply output gated by EN or pulled down, and every gate's state
       listed for the disabled mode.
     - not yet run (the bypass is not built).
   * - DR-30
     - RFOUT was DC-free behind the tap. With the switches, both RF pins carry junctions and
       channels that conduct from about -0.4 V, also unpowered, and RFOUT is tied to GND by rhigh.
     - minor
     - The pins' DC state (0 V) and the need for AC coupling stated in the pin table with the
       largest negative excursion.
     - not yet run (the bypass is not built).

The reviewer also found the plan's off capacitances (0.27 fF/um gate to drain, 26 fF drain to
source for 200 um with the gate floating) and the choice of a tee of hv devices sound, and put the
bypass IIP3 near +38 dBm in the stand-in, so the plan's +15 dBm row would have held.

Review of the drawn core
------------------------

Runs on the extracted leaves found the faults below, which no row saw.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - Q2's bases had no RF ground in lna_main. Their AC ground was the decoupling in lna_bias at the
       end of the route, and with 0.5 nH in that feed mu fell to 0.965 at 26 GHz (ff_cold, high
       gain), and the locked 0.1 to 20 GHz sweep failed too.
     - serious
     - C_cb drawn over Q2 on the bases, the route through R_feed (100 ohm), route estimates in
       spice/lna.sp, both stability benches swept from 10 MHz to 50 GHz (design description,
       Cascode base). C_cb was first 1.45 pF, which cost 0.4 dB of high-gain S21, and is now a
       4.8 pF MIM sized on the gain.
     - stability and stability_feed (500 um route, 0.5 nH), both modes, every corner, project rows
       stability_feed_hg and stability_feed_lg (run).
   * - DR-32
     - The kit's npn13G2 PCell draws its p+ substrate ring with no contact, and lna_main's four
       rings had none. The leaf's one tap was 30 to 60 um from the HBTs, and M_t's far fingers in
       lna_gainsw were about 30 um from a tap. The kit's DRC sees neither.
     - serious
     - Every ring contacted all round under Metal1 tied to GND, a third tap in lna_gainsw, and an
       own check in make layouts (layout/check_ties.py) that signoff does not make.
     - make layouts in CI, with tests of the check (bare ring, ring contacted on one side, missing
       file) in tests/test_layout_rings.py (run).
   * - DR-33
     - The model's IIP3 and wake-up were compared with the same runs they were fitted to, and the
       README and datasheet presented those residuals as agreement.
     - serious
     - The fit figures are called fit residuals, and model_check rows compare the model with
       transistor runs it was not fitted on (design description, Model).
     - model_check rows at every corner (run).
   * - DR-34
     - Disabled, +10 dBm at 3.5 GHz into RFIN (the transceiver's own transmitter through its T/R
       switch) gave Q2 3.03 V of Vce at ff_cold and reversed Q1's base-emitter junction by 1.75 V
       at ss_hot. Q1 conducted on the peaks and the base pumped to -0.3 V, so the next wake-up took
       longer.
     - serious
     - M_mute, an 80 um hv NMOS that shorts rf_in while EN is low (design description, Input mute).
       The plan was reviewed before the design (DR-37 to DR-42).
     - off_cw at every corner, project rows vce_peak_cw, vbe_reverse_cw, lv_peak_cw, hv_peak_cw and
       wake_after_cw (run).
   * - DR-35
     - The largest input the amplifier survives was not known in any state, and out of band the
       gain falls slowly (5.6 dB under the in-band gain at 2.6 GHz, high gain, tt), so a -10 dBm
       blocker at 2.6 GHz took Q2 to 1.67 V.
     - moderate
     - Measured and put in the datasheet's absolute maximum ratings, with the wide-band S21.
     - make cw-limits and make curves (run once, outside CI).
   * - DR-36
     - Claims that the runs did not show: a 30 ns wake-up (33.3 ns at the ss_cold, 1.65 V crossing),
       M_sw's drain and source capacitances and through admittance from an earlier extraction, and
       lna_bias simulated with no wire loads.
     - minor
     - Texts corrected from the present runs, and lna_bias's outputs reach the core through
       estimated routes.
     - through (lna_gainsw, three corners), every bench through spice/lna.sp (run).

Review of the input mute
------------------------

The plan for the input mute and the cascode base's RF ground was reviewed by one reviewer who had
no part in it and saw only the specification and the plan, by hand and with single-device runs of
the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-37
     - The plan sized M_mute (160 um) on its on-resistance, but under +10 dBm the channel saturates
       (7.8 mA at 0.5 V, ss, 85 C, against 19 mA needed), so rf_in swings about 1 V and Q1's base
       reaches 0.53 V at 3.5 GHz and 0.66 V at 2.6 GHz.
     - serious
     - Width chosen on the stress rows with the whole amplifier (80 um holds every row at 3.5 GHz
       with 0.48 V of Vce margin at ss_hot). 400 um, as suggested, cost 1 dB of NF at ss_hot
       already at 320 um, so it was not used.
     - off_cw at every corner (run), make cw-limits at 2.6, 3.5 and 5.0 GHz (run once).
   * - DR-38
     - Q2's base input turns negative above 20 GHz, and 50 to 170 pH in C_cb's loop would tune it
       to oscillate between 50 and 80 GHz, above the 50 GHz sweep.
     - serious
     - Confirmed in a study (oscillation near 87 GHz with 40 pH, mu 0.997 at 100 GHz with 20 pH).
       The suggested base stopper cost 0.4 dB of NF with 50 ohm, so C_cb stays directly on the
       bases with the shortest lead we could draw (10 to 20 pH by hand). The 4.8 pF C_cb behaves
       alike (0.995 at 72 GHz with 40 pH). A 10 ohm, 0.3 pF snubber at the base hub held mu at 1
       to 150 GHz with 80 pH at no cost in band, but only with its own loop near 20 pH. Closed by
       DR-44: C_cb's own ground, two drawn snubbers and the loops in the core.
     - stability to 50 GHz and stability_150 to 150 GHz at every corner (run).
   * - DR-39
     - With VCC at 0 M_mute's gate is at 0, and +10 dBm drives Q1's base-emitter junction to its
       1.0 V reverse rating.
     - moderate
     - The datasheet requires no power at RFIN until VCC reaches 1.35 V.
     - make cw-limits, unpowered state (run once).
   * - DR-40
     - A transmit slot lasts milliseconds while vb_casc's disabled node settles in microseconds, so a
       100 ns bench could miss slow charging.
     - moderate
     - off_cw prints the drift of vb_casc and the base over the burst. vb_casc moves 0.004 mV or
       less at four corners but 1.8 mV at ss_hot (on 14.6 pF), where Q1 still conducts a little on
       the peaks.
       That is about 0.5 uA into the divider's 0.74 Mohm, which over a long slot could pull vb_casc
       down by about 0.4 V. Q2's Vce then rises toward VCC, which is 1.35 V at that corner, under
       1.6 V. Superseded by DR-48: held at its end value, vb_casc settles at 0.724 V at ss_hot.
     - off_cw, figures casc_drift_mv and base_drift_mv (run); the hold study of DR-48 (run once).
   * - DR-41
     - C_cb to GND upset the vb_casc capacitor ratio that lets vb_casc follow a VCC ramp.
     - minor
     - C_casc in lna_bias cut from 1.75 to 0.25 pF, so the two together kept 1.75 pF to GND. When
       C_cb grew to 4.8 pF the ratio was lost again (Q2 at 1.62 V on the ramp at ff_cold), and
       C_casc_top grew to 9.5 pF to VCC against 5.1 pF to GND.
     - powerup at every corner (run).
   * - DR-42
     - LG can stay high through a transmit slot, and the disabled rows ran with LG low only.
     - minor
     - Disabled, the gain switch's gate is held low whatever LG is, so the core is the same in both.
       make cw-limits runs the disabled state with LG high for its stress. The off_cw deck run
       once with LG held high through the burst and the wake-up (five corners, extracted) gave the
       same peak Vce and reverse Vbe as with LG low and a low-gain wake-up of 17.2 to 29.9 ns.
     - make cw-limits, stress only, and the off_cw deck with LG high (each run once, not a row).

The reviewer found sound: ss_hot as the worst corner for the mute, M_mute's off capacitance (61 to
73 fF for 160 um), its off-state loss (about 0.1 dB of NF), its gate's turn-off well inside the
wake-up budget, the unchanged disabled current, and R_feed's damping of the route (Q near 0.2).

Review of the landed core
-------------------------

The landed amplifier (extracted core leaves, lna_bias as a schematic) was reviewed by running it as a
new user would and then at cases its benches did not cover: ratings at corners they were not run
at, long transmit slots, the ground loop of C_cb, the wake-up of the cascode base, the coils' DC
resistance and the model off its grid.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-43
     - The datasheet's input ratings came from tt and ss_hot (two tones) or tt, ss_hot and ff_cold
       (CW) and from peak Vce alone. Two tones at the rated -19.6 dBm give 1.76 V of Vce at ff_cold,
       and the disabled 5.0 GHz rating reversed Q1's base-emitter junction by 1.07 V after 20 ns and
       further in a longer burst.
     - serious
     - Every rating is now the lowest over the five corners and is set by whichever limit comes
       first (peak Vce 1.6 V, Q1's reverse Vbe 1.0 V, sg13_lv 1.2 V, the RF path's hv NMOS 3.3 V);
       the datasheet names it. The two-tone ratings are from all five corners (-21.5 and
       -8.0 dBm a tone, both at ff_cold). The CW search at every corner was not completed: the
       enabled states were run at ff_cold, the disabled 5.0 GHz state at ss_hot with the held node,
       and that rating is below +13 dBm and not yet found.
     - make tone-sweep at the five corners (run once); make cw-limits at ff_cold (enabled) and
       ss_hot (disabled, 5.0 GHz), run once and not completed. Open.
   * - DR-44
     - C_cb's bottom plate reached the leaf's one GND port through about 60 um of Metal1, about
       35 pH on top of its lead, and 20 to 80 pH in that loop gave mu of 0.996 to 0.988 between 74
       and 117 GHz.
     - serious
     - C_cb's plate is a net of its own (gnd_cb) on tabs beside the lead, grounded by the macro there.
       That alone failed from 5 pH up, and a series resistor cost 0.11 dB of NF, so two rsil/MIM
       snubbers (5 ohm, 0.6 pF together) sit at the base hub with their own TopMetal2 return
       (gnd_sn). The core carries 40 pH for C_cb's loop and 5 pH for the snubbers', twice the hand
       estimates.
     - stability_150 rows (15 MHz to 150 GHz, both modes, every corner, extracted). The 50 GHz rows
       are unchanged and met. C_cb loops of 10 to 80 pH and snubber returns of 5 and 7.5 pH, each
       run once.
   * - DR-45
     - vb_casc, at 0.65 VCC while disabled and on 14.6 pF, charged through 470 ohm with an 11.5 to
       14 ns time constant, and at ss_cold Q1's Vce was 0.33 V 30 ns after EN, after the gain was
       already within 1 dB.
     - serious
     - An 80 um hv PMOS lifts vb_casc to VCC for the length of the precharge pulse; the split that
       holds the VCC ramp is kept. vb_casc is within 6 mV of its final level when the pulse ends.
     - rows vce_after_wake_hg and vce_after_wake_lg (least Vce of Q1 and Q2 from the 1 dB time to
       the end of wake and wake_lg, at least 0.4 V): 0.434 and 0.439 V at ss_cold. powerup and
       lv_peak_wake still met (1.33 V, 0.96 V).
   * - DR-46
     - The coil model put all of a coil's 3.5 GHz loss into a series resistor, so Le's 0.79 ohm
       set Q1 at 5.73 mA at tt, and a real coil with little DC resistance would run it near 6.3 mA.
     - moderate
     - The coil model keeps the DC resistance apart from the 3.5 GHz loss (coil_dc_fraction). The
       sign-off stays at the whole loss in series; the datasheet states 5 to 100 % as the range,
       and no replica change was needed.
     - make coil-dc at the five corners at both ends (run once): every row of those benches met
       at 5 %; low-gain stability fails there. Q1 at 5.91 to 6.72 mA, NF 4.15 dB at ss_hot and
       the gain step 10.77 to 13.43 dB.
   * - DR-47
     - The model clamped the carrier to its 3.0 to 4.0 GHz grid, so at 2.6 and 5.0 GHz it was up to
       7 dB too high without a warning, and with EN low and LG undriven its outputs were NaN.
     - moderate
     - The model's gain comes from block runs from 1 to 10 GHz and a carrier outside that grid
       stops the simulation. LG is ignored while EN is low.
     - model_check rows at 2.6 and 5.0 GHz in both modes against curves_s21_wide at every corner
       (0.0002 dB at most); the testbench's EN-low steps with LG floating and unknown and its
       off-grid carriers, in make model-test and CI.
   * - DR-48
     - Text that the runs did not show: the kit's hv PMOS width and length mismatch (3 nm each, not
       4 and 2 nm), vb_casc reaching VCC in 2.4 ns, Q1 at 6.0 mA, and DR-40's 0.4 V estimate for a
       long transmit slot.
     - minor
     - Corrected in the design description (Operating point, Bias, wake-up and turn-off, Input mute).
       vb_casc held at its end value settles at 0.724 V at ss_hot (the hold method), where Q2's peak
       Vce is 1.27 V, and the amplifier wakes from there in 22.5 ns.
     - op study of Q1's emitter current (five corners), the hold study on a copy of off_cw (ss_hot),
       both run once.
   * - DR-49
     - The datasheet gave no output match or reverse isolation. A receiver designer places the
       filter behind the amplifier on S22, which is near -3 dB in low gain.
     - moderate
     - sparam prints the band maxima of S22 and S12 in both modes and the datasheet gives them as
       figures (no limit in the specification). -10 dB in low gain would need a way of taking the
       step that leaves the collector alone (design description, Output match).
     - sparam at every corner (run), make output-match (run once).
   * - DR-52
     - Gain step 9.99 dB at 3.3 GHz with slow transistors against best-case passives at 85 C, a
       pairing no run had made.
     - moderate
     - C_t from 0.8 to 1.35 pF. That crossing is now a sign-off corner.
     - sparam there (run): 10.41 dB.

Review of the repairs
---------------------

The two circuit changes of the repairs above (C_cb's own ground with the snubbers, and the vb_casc
precharge switch) were reviewed by one reviewer who had no part in them and saw the specification
and a description of the changes, with runs on a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-50
     - The first snubbers (13 ohm each, 10 pH return) were tuned to the assumed 40 pH in C_cb's
       loop. A better ground, 10 or 20 pH, gave mu of 0.9998 and 0.99997 at ff_cold near 120 to
       143 GHz. Above 20 GHz both ports are nearly lossless, so mu sits within 1e-3 of 1 and says
       little about the base loop itself.
     - moderate
     - Snubbers at 10 ohm each with a return of about 2.5 pH for the pair (5 pH in the core),
       checked over C_cb loops of 10 to 80 pH. A driving-point or time-domain check at casc_base,
       which the reviewer suggested, was not built.
     - stability_150 at the five corners with cb_loop 10, 20, 40 and 80 pH and snub_loop 5 and
       7.5 pH (run once): least mu above 10 GHz 1.0001.
   * - DR-51
     - The snubbers' return had no margin (15 pH gave 0.999 at ff_cold), and its port sat on a
       TopMetal2 strap right over the casc_base lead, where the macro could not bring a ground
       down to it.
     - moderate
     - A TopMetal2 sheet over both MIMs carries the return back over the bottom plate's current to
       a port beside the lead. With 10 pH in the return mu still falls to 0.9995, so the macro
       must tie its ground to the sheet there; the design description says so.
     - stability_150 with snub_loop 10 pH (run once, the miss recorded); the macro's layout, not
       drawn yet.

The reviewer found sound: the sweep's density (100 points a decade against 501 linear points from
100 to 125 GHz), the C_cb loop estimate (25 to 40 pH by the reviewer's hand), and the precharge
switch through EN toggled inside and just after the pulse, a 2 ns EN dip, a VCC ramp with EN high,
and the slow corner at 1.65 V (cn at most 1.006 V, Q1's Vce at least 0.425 V before the bias came
up).

