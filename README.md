# 3.3 to 3.8 GHz LNA on IHP SG13G2

A low-noise amplifier IP for the receiver of a sub-6 GHz 5G TDD transceiver. An npn13G2 cascode
with inductive emitter degeneration carries the signal, an sg13_lv NMOS at the cascode node cancels
part of its third-order intermodulation, two switched branches give a low-gain mode 12 dB down, and
a gated current-mirror bias generator wakes the amplifier in 16 to 31 ns from EN. While EN is low an hv NMOS shorts the input, so the transceiver's own
transmitter does not overstress the off amplifier. The three coils are lumped models with a Q of 10
outside the core.

```
 RFIN -- Lg -- rf_in --|C_in|-- base -- Q1 -- cn -- Q2 -- coll --|C1|-- rfout -- RFOUT
                                 |       |     |     |      |              |
                               C_be    emit  M_aux vb_casc Lc to VCC    C2 to GND
                                 |       |
                               emit   Le to GND
 coll --|C_f1|-- R_f -- M_sw --|C_f2|-- base        low gain: feedback branch
 coll --|C_t|-- R_t -- M_t -- GND                  low gain: load branch
 lna_bias: IREF, EN, LG --> vb_main, vb_casc, vb_aux, sw_gate, en_bleed, precharge
```

The design is described in [LNA design](doc/design.rst), the review findings and what covers them
in [Design review](doc/design_review.rst), and the failures met on the way in
[Design failures](doc/failures.rst). The four core leaves are drawn (below) and every row is judged
on their extraction, with the bias generator as a schematic.

![The four drawn core leaves](doc/layout.png)

## Pins

| Pin | Level | Function |
|---|---|---|
| RFIN, RFOUT | 50 ohm, no DC | RF input and output |
| VCC | 1.35 to 1.65 V | supply |
| EN | 0 or 1.08 to 1.32 V | high enables the amplifier |
| LG | 0 or 1.08 to 1.32 V | high selects low gain; static while enabled; may stay high while disabled |
| IREF | 50 uA into the pin | reference current, sunk at all times, also while disabled (the pin sits at 0.65 to 0.83 V) |

## Results

From `signoff run signoff/lna.toml`, -40 to 85 C. "Extracted" means the four core leaves from
their drawn layouts with lna_bias as a schematic. Each figure is the worst over the six sign-off
corners unless a corner is named: the specification's five (tt, ss_cold, ss_hot, ff_cold, ff_hot)
and ss_hot_bcs_rc, slow MOS and HBTs against best-case resistors and capacitors at 1.35 V and 85 C,
where the low MIM values tune both networks high.

| Row | Limit | Worst | Where | Run | Netlist |
|---|---|---|---|---|---|
| High-gain S21, band minimum | at least 12 dB | 13.20 dB (14.83 dB at tt) | ss_hot_bcs_rc, 3.3 GHz | sparam | extracted |
| High-gain NF, band maximum | at most 5.0 dB | 4.05 dB (3.10 dB at tt) | ss_hot, 3.8 GHz | noise | extracted |
| High-gain S11, band maximum | at most -7 dB | -7.85 dB | ss_hot_bcs_rc | sparam | extracted |
| Low-gain S11, band maximum | at most -7 dB | -8.34 dB | ss_cold | sparam | extracted |
| Gain step, six frequencies | 10 to 14 dB | 10.41 to 13.56 dB (11.8 to 12.8 dB at tt) | ss_hot_bcs_rc and ff_cold | sparam | extracted |
| High-gain IIP3 | at least -8 dBm | +0.56 dBm (+2.9 dBm at tt) | ss_cold | iip3_hg | extracted |
| High-gain IIP3, 16 mismatch samples at tt and ss_hot | at least -8 dBm | +0.47 dBm | ss_hot | iip3_hg | extracted |
| Low-gain IIP3 | at least 0 dBm | +7.4 dBm | ss_hot_bcs_rc | iip3_lg | extracted |
| HBT DC Vce, enabled | 0.4 to 1.2 V | 0.445 to 0.873 V | ss_cold | op | extracted |
| sg13_lv DC level, enabled / IREF open / disabled | at most 1.2 V | 0.87 / 1.08 / 0.63 V | ff_hot | op, off | extracted |
| HBT DC Vce, disabled | at most 1.2 V | 1.13 V | ff_cold | off | extracted |
| Peak Vce, two tones, high / low gain | at most 1.6 V | 1.13 / 1.04 V | ff_cold / ss_cold | iip3_hg, iip3_lg | extracted |
| Peak sg13_lv level, wake-up / two tones / EN falling | at most 1.2 V | 0.96 / 0.89 / 0.94 V | ff_hot | wake, iip3_*, en_fall | extracted |
| Peak Vce / sg13_lv level, VCC ramp with EN low | at most 1.6 / 1.2 V | 1.33 / 0.60 V | ff_cold / ff_hot | powerup | extracted |
| Gain from a transient after EN | at least 12 dB | 14.2 dB (15.5 dB at tt) | ss_hot_bcs_rc | wake | extracted |
| Wake-up, high / low gain | at most 200 ns | 29.7 / 30.9 ns | tt / ss_hot | wake, wake_lg | extracted |
| Least Vce of Q1 and Q2 after the 1 dB wake-up time, high / low gain | at least 0.4 V | 0.434 / 0.439 V | ss_cold | wake, wake_lg | extracted |
| Power, high gain | at most 16 mW at tt | 11.7 mW | tt | wake | extracted |
| Tone over the largest other line, two tones and wake-up | at least 40 dB | 116.1 dB | ss_cold, low gain | iip3_*, wake* | extracted |
| Supply current disabled, 85 C (stretch) | at most 2 uA | 1.13 uA; IREF takes 50 uA besides | ff_cold at 85 C | off | extracted |
| High-gain IIP3 at tt (stretch) | at least -4 dBm | +2.9 dBm | tt | iip3_hg | extracted |
| Stability factor mu, 10 MHz to 50 GHz, both modes; coils' DC resistance at 100 % of their loss; fails in low gain at 5 % | at least 1 | 1.0000 (1 + 2e-6) | every corner, 10 MHz | stability | extracted |
| Stability factor mu, as above with a 500 um vb_casc route (0.5 nH, 18 ohm); coils' DC resistance at 100 % of their loss; fails in low gain at 5 % | at least 1 | 1.0000 (1 + 2e-6) | every corner, 10 MHz | stability_feed | extracted |
| Stability factor mu, 15 MHz to 150 GHz, both modes, 40 pH in C_cb's ground and 5 pH in the snubbers'; coils' DC resistance at 100 % of their loss; fails in low gain at 5 % | at least 1 | 1.0000 at 15 MHz; above 10 GHz 1.0007 | ff_cold, 131 GHz | stability_150 | extracted |
| Disabled, +10 dBm CW at 3.5 GHz into RFIN: peak Vce / Q1 reverse Vbe | at most 1.6 / 1.0 V | 1.15 / 0.66 V | ff_cold / ss_hot | off_cw | extracted |
| Same: peak sg13_lv level / hv NMOS voltage | at most 1.2 / 3.3 V | 0.66 / 1.55 V | ff_hot / ss_hot_bcs_rc | off_cw | extracted |
| Same: wake-up 4 ns after the CW ends | at most 200 ns | 29.8 ns | tt | off_cw | extracted |
| Model gain against transistors, high gain at 3.5 GHz (check) | at most 0.5 dB | 0.0004 dB | ss_hot_bcs_rc | model | model against extracted |
| Model gain against transistors, low gain at 3.5 GHz (check) | at most 0.5 dB | 0.0003 dB | ss_hot_bcs_rc | model | model against extracted |
| Model gain against transistors at 2.6 and 5.0 GHz, both modes (check) | at most 1 dB | 0.0003 dB | ss_hot_bcs_rc, low gain, 5.0 GHz | model against curves_s21_wide | model against extracted |
| Model IIP3, high / low gain (fit residual, the parameter being the iip3_hg / iip3_lg figure) | at most 0.5 dB | 0.011 / 0.024 dB | ss_cold / ss_hot_bcs_rc | model_dynamics | model against extracted |
| Model wake-up time, high / low gain (fit residual against wake / wake_lg) | within 10 % | 0.90 / 0.68 % | tt / ss_hot_bcs_rc | model_dynamics | model against extracted |
| Model wake-up envelope after -6 dB, high / low gain (fit residual) | within 1 dB | 0.51 / 0.44 dB | ss_hot | model_dynamics | model against extracted |
| Model's own S21 band minimum and gain step | as the rows above | 13.20 dB; 10.41 to 13.56 dB | ss_hot_bcs_rc, ff_cold | model | model |
| Model check: output tones, high gain, two tones of -40 dBm | at most 1 dB | 0.05 dB | ff_hot | model_dynamics against model_check_two_tone_m40 | model against extracted |
| Model check: IM3, high gain, two tones of -40 dBm | at most 3 dB | 3.48 dB at ff_hot, missed, open item (1.04 dB at most at the other corners) | ff_hot | model_dynamics against model_check_two_tone_m40 | model against extracted |
| Model check: transistors' IM3 at -40 dBm over the run's largest other line | at least 20 dB | 41.9 dB (51.4 dB or more elsewhere) | ff_hot | model_check_two_tone_m40 | extracted |
| Model check: output tones, high gain, two tones of -20 dBm | at most 1 dB | 0.18 dB | ff_hot | model_dynamics against model_check_two_tone_m20 | model against extracted |
| Model check: IM3, high gain, two tones of -20 dBm | at most 3 dB | 22.8 dB, missed at five corners (2.8 dB at ss_cold), open item | ff_hot | model_dynamics against model_check_two_tone_m20 | model against extracted |
| Model check: high-gain wake-up time in the second EN slot (500 ns on, 500 ns off) | within 15 % | 1.51 % | ss_hot | model_dynamics against model_check_wake_slot | model against extracted |

Each drawn leaf also passes its own configuration (`signoff/lna_main.toml` and the others): zero
DRC errors in the kit's deck, an LVS match, and one row on the leaf alone at three corners.

The datasheet for the receiver's designers is [LNA datasheet](doc/datasheet.rst). The chip's
simulations use the real-number model `model/lna.sv` with one of the parameter files in
`model/params/` (a corner each), described in the design description under Model.

The bypass mode that the specification leaves for later is planned and reviewed in the design
description, but not built: with the kit's hv NMOS as the switch no placement found keeps the
high-gain margins and loses under 3 dB in bypass (Bypass mode, and the design failures). It stands
in `signoff/pending` with two checks of the model against runs it was not fitted on that are
missed: IM3 at -20 dBm a tone, where the memoryless cubic misses the cascode running out of Vce,
and IM3 at -40 dBm a tone at ff_hot, where the transistors' two products differ and the
memoryless cubic makes them alike.

The cascode base is stable to 150 GHz with its ground loops in the core because two small rsil/MIM
snubbers sit at Q2's base hub. When lna_main is placed, the macro must ground C_cb's tabs (gnd_cb)
and the snubbers' TopMetal2 sheet (gnd_sn) right beside them (design description, Cascode base).

The IP has no synthesisable logic. EN and LG are decoded by transistor gates in `lna_bias`, so the
sign-off check's logic items (a reset test in Icarus, the stock OpenROAD flow and a planted logic
fault) do not apply. The model has its own self-checking testbench, run in Icarus and Verilator.

## Tools

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything failing is on the list of open items in `signoff/pending`, which CI prints. The figures
in this README and in the design documents were made with the versions below, all on `PATH` or
under `PDK_ROOT` on the project's build machine; `.ci/run` stops when one of them is missing.

| Tool | Version | Used for |
|---|---|---|
| IHP SG13G2 open PDK under `$PDK_ROOT` | 0.3.0 | device models, xschem symbols, Magic and KLayout technology, DRC and LVS decks |
| signoff | 1.6c | the sign-off check (`signoff run`, `signoff sim`) |
| ngspice | 45 | every simulation |
| xschem | 3.4.7 | leaf schematics and their netlists |
| Magic | 8.3.629 | drawing and extracting the core leaves |
| KLayout | 0.30.8 | kit PCells for the leaves, DRC, the layout picture |
| Netgen | 1.5.321 | LVS, run by signoff |
| Icarus Verilog | 13.0 | the model's testbench, in CI at every corner |
| Verilator | 5.046 | the model's testbench with the committed parameters |
| Python | 3.11 with numpy 2.4 and pytest 9.2 | measurement scripts and their tests, the model's characterisation |
| matplotlib | 3.11 | the datasheet's plots and the layout picture (not needed in CI) |

## Commands

Times are wall-clock on the project's 8-core machine, measured while other jobs shared it, so an
idle machine is faster.

| Command | What it does | Time |
|---|---|---|
| `make layouts` | draws the four core leaves from their Magic scripts into `build/layout` | 14 s |
| `make typical` | netlists and layouts, then every bench at the typical corner, one run a core, and one results table in the form above; it fails when a row is missed at typical | 2 min 14 s |
| `make test` | what CI runs: netlists, layouts, the measurement tests, the model's testbench, `signoff run` on every configuration in `signoff/`, and the open items | see CI below |
| `make model-test` | the model's testbench in Icarus and Verilator with each corner's committed parameters | 19 s |
| `make model-params` | characterises the model at the five corners and writes `model/params/`, also when a model row misses | 24 min with MODEL_PARAMS_JOBS=3 LNA_MODEL_JOBS=1 while other jobs ran |
| `make curves` | the datasheet's S-parameter, noise and wake-up runs at the five corners, then its plots | 6 min 37 s with 3 runs at a time |
| `make aux-off` | the high-gain two-tone bench at typical with vb_aux grounded at the core, on a copy | 1 min 22 s |
| `make volterra` | the Volterra model of the cascode's IM3 with and without M_aux | 1 s |
| `make tone-sweep` | two-tone level sweep in both modes, M_aux biased and grounded, at the five corners, and the largest level inside the stress limits to 0.5 dB; writes `build/tone_sweep/table.md` and `ratings.rst` | 3.9 CPU-hours, about 80 min with 3 runs at a time while other jobs ran |
| `make cw-limits` | largest CW at RFIN inside every stress limit in five states, at 2.6, 3.5 and 5.0 GHz and the five corners, the disabled states also from a held slow node; `--corner`, `--state` and `--ghz` narrow it, `--resume` goes on | not completed: about 15 CPU-hours by the runs made; ff_cold (enabled, 2.1 CPU-hours, on the final core) and ss_hot 5.0 GHz (disabled, with C_t at 0.8 pF) were run |
| `make crossings` | every circuit bench at the supply, logic-level and passive crossings, the passive ones with the MOS and HBTs of a corner against the resistors and capacitors of the other extreme (the model's benches stay at the sign-off corners) | 22 min with 5 runs at a time while other jobs shared the machine (`python3 analysis/crossings.py -j 5`) |
| `make mismatch-corners` | high-gain IIP3 over 16 mismatch samples at ss_cold, ff_cold and ff_hot | 5 min 31 s with 8 runs at a time (`python3 analysis/mismatch_corners.py -j 8`) |
| `make coil-dc` | sparam, noise, iip3_hg, op, wake, off and off_cw at the five corners with the coils' DC resistance at 5 % of their 3.5 GHz loss and at the sign-off end; writes `build/coil_dc/table.md` | 28 min with 2 runs at a time (57 CPU-minutes) |
| `make output-match` | S22 and the other rows with the low-gain branches, the tap ratio and a shunt across Lc moved, on schematic copies of the gain switch and tap, at the five corners | 2 min with 2 runs at a time |
| `make bypass-study` | S-parameters of the bypass-switch placements around the drawn core at tt and ss_hot, both states | 10 s |
| `python3 doc/plot_layout.py` | redraws `doc/layout.png` from `build/layout` | a few seconds |

CI (`.ci/run`, which installs the Python packages and calls `make test`) took 21 min 2 s on 8 cores
in a fresh clone with an empty HOME, with nothing else running on the machine, and used
151 CPU-minutes, most of it lna's benches at the six sign-off corners. It ended with lna at
SIGNOFF OPEN (64 of 66 rows met, the two misses being the open model checks below) and the four
leaves at SIGNOFF PASS. The mirror groups of lna_bias as single instances with
m units halved the time of every transient (design description, Operating point).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells, schematic and symbol |
| `layout/` | one Magic script for each drawn leaf, and the KLayout PCell writer they call |
| `spice/` | lna, lna_core and coil, written by hand |
| `benches/` | ngspice testbenches, one per bench of the sign-off configurations |
| `meas/` | FFT, envelope, spectral-line, stability-factor and noise-share measurements run after the benches |
| `tests/` | tests of the measurement and characterisation code; `tests/cases/` holds the planted faults |
| `analysis/` | the Volterra model, the results table and the scripts behind the long make targets |
| `model/` | the real-number model, its testbench, the characterisation script and the committed parameters |
| `signoff/` | sign-off configuration, the locked limits and the open items |
