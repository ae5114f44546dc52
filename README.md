# 3.3 to 3.8 GHz LNA on IHP SG13G2

A low-noise amplifier IP for the receiver of a sub-6 GHz 5G TDD transceiver. An npn13G2 cascode
with inductive emitter degeneration carries the signal, an sg13_lv NMOS at the cascode node cancels
part of its third-order intermodulation, a switched feedback branch gives a low-gain mode 12 dB
down, and a gated current-mirror bias generator wakes the amplifier within tens of nanoseconds of
EN. The three coils are lumped models with a Q of 10 outside the core.

```
 RFIN -- Lg -- rf_in --|C_in|-- base -- Q1 -- cn -- Q2 -- coll --|C1|-- rfout -- RFOUT
                                 |       |     |     |      |              |
                               C_be    emit  M_aux vb_casc Lc to VCC    C2 to GND
                                 |       |
                               emit   Le to GND
 coll --|C_f1|-- R_f -- M_sw --|C_f2|-- base        low gain (LG high)
 lna_bias: IREF, EN, LG --> vb_main, vb_casc, vb_aux, sw_gate, en_bleed
```

The design is described in [LNA design](doc/design.rst), the plan's review findings and what covers
them in [Design review](doc/design_review.rst), and the failures met on the way in
[Design failures](doc/failures.rst).

## Pins

| Pin | Level | Function |
|---|---|---|
| RFIN, RFOUT | 50 ohm, no DC | RF input and output |
| VCC | 1.35 to 1.65 V | supply |
| EN | 0 or 1.08 to 1.32 V | high enables the amplifier |
| LG | 0 or 1.08 to 1.32 V | high selects low gain; static while enabled |
| IREF | 50 uA into the pin | reference current, sunk at all times (the pin sits at 0.65 to 0.83 V) |

## Results

Schematic (transistors with estimated wire loads), -40 to 85 C, from `signoff run signoff/lna.toml`.
Each figure is the worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless a
corner is named. Nothing is drawn or extracted yet.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| High-gain S21, band minimum | at least 12 dB | 15.8 dB (19.3 dB at tt) | ss_hot, 3.8 GHz | sparam |
| High-gain NF, band maximum | at most 5.0 dB | 3.49 dB (2.6 dB at tt) | ss_hot, 3.8 GHz | noise |
| High-gain S11, band maximum | at most -7 dB | -8.8 dB | ff_hot | sparam |
| Low-gain S11, band maximum | at most -7 dB | **-4.6 dB, not met** (-5.0 dB at tt) | ff_cold | sparam |
| Gain step, six frequencies | 10 to 14 dB | **9.77 dB, not met** (11.9 to 12.6 dB at tt) | ss_hot, 3.8 GHz | sparam |
| High-gain IIP3 | at least -8 dBm | -2.4 dBm (0.0 dBm at tt) | ss_hot | iip3_hg |
| High-gain IIP3, 16 mismatch samples | at least -8 dBm | -0.9 dBm | tt | iip3_hg |
| Low-gain IIP3 | at least 0 dBm | +8.4 dBm | ss_hot | iip3_lg |
| HBT DC Vce, enabled | 0.4 to 1.2 V | 0.446 to 0.868 V | ss_cold | op |
| sg13_lv DC level, enabled / IREF open / disabled | at most 1.2 V | 0.87 / 1.08 / 0.63 V | ff_hot | op, off |
| HBT DC Vce, disabled | at most 1.2 V | 1.13 V | ff_cold | off |
| Peak Vce, two tones, high / low gain | at most 1.6 V | 1.32 / 1.16 V | ff_cold | iip3_hg, iip3_lg |
| Peak sg13_lv level, wake-up / two tones / EN falling | at most 1.2 V | 1.00 / 0.88 / 0.88 V | ff_hot | wake, iip3_*, en_fall |
| Gain from a transient after EN | at least 12 dB | 17.5 dB (19.5 dB at tt) | ss_hot | wake |
| Wake-up, high / low gain | at most 200 ns | 34 / 91 ns | ss_cold | wake, wake_lg |
| Power, high gain | at most 16 mW at tt | 12.1 mW | tt | wake |
| Supply current disabled, 85 C (stretch) | at most 2 uA | 1.13 uA | ff_cold at 85 C | off |
| High-gain IIP3 at tt (stretch) | at least -4 dBm | 0.0 dBm; -1.5 dBm with vb_aux grounded | tt | iip3_hg, make aux-off |
| Stability factor mu, 0.1 to 20 GHz, both modes | at least 1 | 1.0003 | ff_cold, 0.1 GHz | stability |
| Model gain against transistors | at most 0.5 dB | not built yet | | |

## Tools

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice 45, Python 3 with numpy and
pytest, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything failing is on the list of open
items in `signoff/pending`, which CI prints.

## Commands

| Command | What it does |
|---|---|
| `make typical` | netlists the schematics and runs every bench at the typical corner, then prints the results tables; it fails while a row is missed at typical (low-gain S11 today) |
| `make test` | what CI runs: netlists, the measurement tests, `signoff run` on every configuration in `signoff/`, and the open items |
| `make aux-off` | the high-gain two-tone bench at typical with vb_aux grounded at the core, on a copy |
| `make volterra` | the Volterra model of the cascode's IM3 with and without M_aux |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells, schematic and symbol |
| `spice/` | lna, lna_core and coil, written by hand |
| `benches/` | ngspice testbenches, one per bench of the sign-off configuration |
| `meas/` | FFT, envelope, stability-factor and noise-share measurements run after the benches |
| `tests/` | tests of the measurement code |
| `analysis/` | the Volterra model |
| `signoff/` | sign-off configuration, the locked limits and the open items |
