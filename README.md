# jurachirp

jurachirp is a 4.20 to 4.40 GHz FMCW chirp synthesizer IP for a radar-altimeter transceiver, designed at
transistor level in IHP SG13G2 (1.2 V) with the low-dropout regulator that feeds its oscillator. It is a
hybrid fractional-N PLL. The proportional path is analog: a tristate PFD and a current-steering pump drive
an R-C node on a MOS varactor. The integral path is digital: a copy of the pump feeds a first-order
continuous-time delta-sigma TDC (integrating capacitor, clocked comparator, one-bit charge feedback), and
its bitstream drives an accumulator and an 8-bit R-2R DAC on a second varactor. An NMOS LC oscillator with
a 4-bit MIM bank runs at the output frequency, and a CML/TSPC chain of 2/3 cells divides it under a MASH 1-1.

```
 ref 150M ─►[refbuf]─┬────────────────────────────────────► clk_ref ─► logic (rtl/, co-simulated)
                     ▼                                                 │ band icp dac[7:0] P[3:0]
                  [pfd]──up/dn──►[cp_tdc: pump P ──► vp ─[prop_rc]─► proportional varactor  ]
                     ▲           [        pump I ──► Cint ─► comparator ─► bit ─► logic      ]
                     │           [        one-bit charge feedback ◄── bit                    ]
        clk_div ◄────┴─[tspc23]×3◄─[cml23]◄──┐        dac[7:0] ─►[dac_r2r]─► fine varactor
                      (P[3:0] from MASH 1-1)  │                   band[3:0] ─► MIM bank
  [bias_bm]─► currents  [vref]─► vcm, vrefdac, vvar   [ldo 1.0 V]─► coil centre tap, cml23
                                              └──────── tank ─[vco]──► [outbuf] ─► 100 Ω
```

## Results

Figures from the last CI run (`signoff run signoff/jurachirp.toml` in a clean clone), every one from
schematics. The verdict was SIGNOFF OPEN: every row that fails is listed in `signoff/pending`. A dash marks
a row that the specification holds at typical alone. The rows of the model (relock, lock time, chirp
error, bandwidth, peaking, jitter), the model's agreement with the transistors, and the logic's bench and
flow are not built yet. The rows `transistor_count`, `transistor_correction`, `integral_action`, the three
`noise_` rows and `pump_gain_ratio` are the project's own.

| row | figure | limit | tt | slow | fast | run and source |
|---|---|---|---|---|---|---|
| `band_low` | lowest band frequency, codes 16..239 | at most 4.20 GHz | 3.984 | 3.884 | 4.091 | osc bench, schematic |
| `band_high` | highest band frequency | at least 4.40 GHz | 4.640 | 4.538 | 4.737 | osc bench, schematic |
| `band_span` | worst span held by one band's fine range | at least 130 MHz | 245 | 240 | 244 | osc bench, schematic |
| `lock_typical` | frequency error over the last 1 µs | at most 100 kHz (tt) | 47.5 | – | – | loop bench, settling run: transistor core, fitted behavioural oscillator and divider; schematic |
| `lock_typical_settled` | phase drift between the last two 64-cycle windows | at most 10 ps (tt) | 1.21 | – | – | as above |
| `lock_every_corner` | frequency error over the last 1 µs | at most 100 kHz | 47.5 | 554.3 | 18.2 | as above |
| `lock_every_corner_settled` | phase drift between the last two 64-cycle windows | at most 10 ps | 1.21 | 15.67 | 0.05 | as above |
| `transistor_count` | divider periods off the modulator's P | 0 | 0 | 0 | 0 | loop bench, eleven cycles on transistors, schematic |
| `transistor_correction` | correction of a 30 ps offset has the right sign | 1 | 1 | 1 | 1 | as above, aligned and late runs |
| `power` | power from 1.2 V, output buffer included | at most 50 mW (tt) | 16.9 | – | – | as above, aligned run |
| `integral_action` | share of a 5 MHz step on the fine DAC after 1.2 µs | at least 40 % (tt) | 67 | – | – | integ bench, settling run's loop; schematic |
| `psrr` | regulator rejection at 1 MHz | at least 30 dB | 42.7 | 36.3 | 47.2 | reg bench, schematic |
| `reg_vout` | regulator output at 7 mA | 0.95 to 1.05 V | 1.014 | 0.989 | 0.979 | reg bench, schematic |
| `pump_mismatch` | worst pump up/down mismatch, 10 samples | at most 5 % | 3.12 worst | – | – | pump bench, mismatch samples at tt, schematic |
| `noise_vrefdac` | DAC reference noise at 1 MHz | at most 31 nV/√Hz | 24.8 | 28.2 | 22.5 | bias bench, .noise, schematic |
| `noise_vcm` | V_cm noise at 1 MHz | at most 69 nV/√Hz | 18.2 | 26.1 | 13.6 | bias bench, .noise, schematic |
| `noise_vvar` | varactor bias noise at 1 MHz | at most 22 nV/√Hz | 2.2 | 2.1 | 2.3 | bias bench, .noise, schematic |
| `pump_gain_ratio` | R_p times the pump reference current | 0.11 to 0.14 V | 0.124 | 0.120 | 0.121 | bias bench, schematic |

## What is built

Every analog block is a transistor-level ngspice subcircuit in `circuits/`, one block a file, with sizes
and their reasons beside the devices. The loop top `circuits/jc_pll.spice` and its core
`circuits/jc_core.spice` only instantiate them. Ports, levels and signs are in
[doc/blocks.md](doc/blocks.md). The coil is a pi model in `models/coil_pi.spice` and stays outside the IP.

| block | what it is | devices |
|---|---|---|
| `bias_bm` | beta-multiplier with start-up, and a V/R generator whose R_x matches R_p | 32 MOS |
| `ldo` | PMOS pass, OTA, filtered I·R + Vgs reference with start-up bypass, 1.0 V | 20 MOS |
| `vref` | quiet V_cm, DAC reference and varactor gate bias | 25 MOS |
| `vco` | NMOS cross-coupled LC, 4-bit MIM bank, two AC-coupled MOS varactors | 13 MOS |
| `outbuf` | CML pair into 100 Ω | 4 MOS |
| `cml23`, `tspc23` | first 2/3 cell in CML at 1.0 V, three TSPC 2/3 cells | 57 + 3 × 28 MOS |
| `refbuf` | AC-coupled self-biased inverter and chain | 8 MOS |
| `pfd` | tristate NAND PFD with a reset delay | 72 MOS |
| `cp_tdc` | both pumps, integrating capacitor, StrongARM comparator, one-bit feedback | 86 MOS |
| `prop_rc` | R_p, C_p and a ripple pole | passives |
| `dac_r2r` | 8-bit rppd R-2R with CMOS switches and two output poles | 33 MOS |

The logic that acts while the loop runs is synthesisable SystemVerilog in `rtl/`: the integral filter with
its gain m·2^(g−10), preload, jump feed-forward and a requantizer that never wraps, the MASH 1-1 clocked by
the divider, and the word synchroniser between the two clocks. It is co-simulated in ngspice by d_cosim
and Icarus, and has its own unit tests in `tests/rtl/`. The sequencer, band search, calibration, lock
detector and register block are not built yet. Their rules are in [doc/sequencer.md](doc/sequencer.md).
In the loop runs their results are presets (band, DAC code, integral gain, pump trim and word), which the
bench driver computes from its own measurement of the oscillator at the corner.

The measurements and the bench driver are C++17 (`meas/`, `driver/`), with unit tests on known signals.
`benches/loop_beh.sp` closes the same logic around behavioural blocks (`make loop-beh`), and
[doc/loop_dynamics.md](doc/loop_dynamics.md) gives the loop's crossover, zero and pole. Each design failure
met so far has a short note in `doc/failures/`, and [doc/design_review.rst](doc/design_review.rst) keeps
the review of the plan.

## Commands

| command | what it does |
|---|---|
| `make loop` | the main job: the closed loop at typical, as sign-off runs it, printing its lock figures and writing `doc/plots/lock_transient.png` |
| `make test` | builds everything and passes the tests (ctest: measurements and the RTL in Icarus; Verilator lint) |
| `make osc` | the oscillator bench at typical and `doc/plots/tuning_curves.png` |
| `make loop-beh` | the behavioural loop at typical |
| `make loop-full CORNER=tt` | the whole 2.4 µs loop on transistors, recorded in `doc/runs/` |

`make` takes `CORNER=tt|slow|fast`. The build needs cmake and g++ (Debian packages). ngspice 45 with the
kit's OSDI models, Icarus Verilog, Verilator and the IHP SG13G2 kit under `$PDK_ROOT` come with the
machine. The plots need gnuplot (Debian package `gnuplot-nox`).

## Sign-off

The project needs the `signoff` tool, which judges what is built against the specification's limits in
`signoff/jurachirp.limits.toml`, an unchanged copy of the locked file. Only a last line of
**SIGNOFF PASS** is signed off. `signoff/pending` lists every row that is not met yet and every part of the
specification that is not built yet, and CI prints it. CI (`.ci/run`) builds from source, runs
`make test` and then `signoff run` on each configuration in `signoff/`.

## The loop bench

The whole loop on transistors, with the kit's PSP models and the oscillator's 4.6 ps step, took 23.7 CPU
minutes for its first 0.19 µs at tt (`doc/runs/loop_full_tt.txt`), so a 2.4 µs run takes five to six
hours a corner (`full_run_estimate_minutes` below). At every corner the loop bench therefore uses the
specification's two-run fallback, and each figure names its run.

1. The settling run: the transistor core (bias, regulator, references, reference buffer, PFD, both pumps,
   TDC, loop filter and DAC) with the co-simulated logic, around a behavioural oscillator and divider
   fitted at that corner to eight short transistor runs of the oscillator with its real loads. A 30 ps
   reference phase step comes at 0.1 µs and a 5 MHz jump with feed-forward at 1.2 µs, and the run ends
   at 2.4 µs. It gives `freq_error_khz` (whole oscillator periods over the last 1 µs against N × 150 MHz)
   and `phase_drift_ps` (the change of the mean PFD phase error, with the modulator's known quantization
   phase removed, between the last two windows of 64 cycles).
2. Eleven reference cycles of the whole loop on transistors alone, started from the same presets with the
   divider's first edge on a reference edge, and again with the reference 30 ps late. The oscillator's
   bias networks settle over microseconds after its start, and both runs share that drift, so their
   difference is the loop's own answer to the 30 ps. They give `tr_division_errors` (divider periods
   against the modulator's P), `tr_correction_ok` (vp ends lower and the phase difference shrinks) and
   `power_mw` (from the aligned run).

The bench `integ` steps the word by 5 MHz without feed-forward on the settling run's loop and reports the
share of the step that the fine DAC carries 1.2 µs later. With the TDC path dead it would be zero, while
the lock rows above would still pass.

CPU minutes of each bench in that run, on one ngspice thread each. They were taken with about fifteen
runs sharing 8 cores, so a quiet machine should be somewhat faster.

| bench | tt | slow | fast |
|---|---|---|---|
| `loop` (characterisation, settling run, two transistor runs) | 43.8 | 41.1 | 44.2 |
| a whole 2.4 µs transistor run, scaled from the transistor cycles (`full_run_estimate_minutes`) | 326 | 334 | 309 |
| `integ` | 12.8 | – | – |
| `osc` | 9.0 | 7.8 | 9.5 |
| `reg`, `bias`, `pump` | under 0.1 each | | |

That is about 169 CPU minutes, or about 85 minutes on a 2-core machine, over the 30 minutes that CI
aims at. Most of it is the loop bench, whose settling run (about 12 minutes) and two transistor runs
(about 6 minutes each) dominate.

The slow corner does not settle yet: 1.2 µs after the jump its 64-cycle frequency still swings by about
1 MHz, and the two lock rows miss there. The fast corner first missed in the same way. The cause there
was the co-simulation losing a modulator output where a reference edge followed a divider edge within a
few ps (`doc/failures/logic-cosim-lost-output.md`). Whether slow has the same cause is not known yet.

