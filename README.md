# jurachirp

jurachirp is a 4.20 to 4.40 GHz FMCW chirp synthesizer IP for a radar-altimeter transceiver, designed at
transistor level in IHP SG13G2 (1.2 V) with the low-dropout regulator that feeds its oscillator. It is a
hybrid fractional-N PLL. The proportional path is analog: a tristate PFD and a current-steering pump drive
an R-C node on a MOS varactor. The integral path is digital: a copy of the pump feeds a first-order
continuous-time delta-sigma TDC (integrating capacitor, clocked comparator, one-bit charge feedback), and
its bitstream drives an accumulator and an 8-bit R-2R DAC on a second varactor. An NMOS LC oscillator with
a 4-bit MIM bank runs at the output frequency, and a CML/TSPC chain of 2/3 cells divides it under a MASH 1-1.

```
 ref 150M ─►[refbuf]─┬────────────────────────────────────► clk_ref ─► logic (rtl/, jc_logic)
                     ▼                                                 │ band icp dac[7:0] P[3:0] cancel[6:0]
  en_pump ───────►[pfd]──up/dn──►[cp_tdc: pump P ──► vp ─[prop_rc]─► proportional varactor  ]
                     ▲           [        pump I ──► Cint ─► comparator ─► bit ─► logic      ]
                     │           [        one-bit charge feedback ◄── bit                    ]
                     │           [cp_cancel: cancel[6:0] ──► charge on vp while clk_ref is low ]
        clk_div ◄────┴─[tspc23]×3◄─[cml23]◄──┐        dac[7:0] ─►[dac_r2r]─► fine varactor
                      (P[3:0] from MASH 1-1)  │                   band[3:0] ─► MIM bank
  [bias_bm]─► currents  [vref]─► vcm, vth, vrefdac, vvar   [ldo 1.0 V]─► coil centre tap, cml23
                                                   └──────── tank ─[vco]──► [outbuf] ─► 100 Ω
```

## Results

Figures from the last CI run (`signoff run signoff/jurachirp.toml` in a clean clone). The verdict is
SIGNOFF OPEN: every row that fails is listed in `signoff/pending`. The figures hold at each corner's own
supply and temperature, while at the crossings listed in `signoff/pending` the regulator leaves
regulation and the loop fails. A dash marks a row that the
specification holds at typical alone. Jitter and the logic's flow are not built yet. The rows
`lock_wander`, `lock_wander_model`, `integral_action`, `agree_trace`, `agree_wander`, `logic_replay`,
`transistor_count`, `transistor_correction`, the three `noise_` rows, `pump_gain_ratio`, `vcm_zout`, `vrefdac_zout`,
`cancel_match`, `dac_dnl`, `search_vp_hold` and `lock_time_sweep` are the project's own.

| row | figure | limit | tt | slow | fast | run and source |
|---|---|---|---|---|---|---|
| `band_low` | lowest band frequency, codes 16..239 | at most 4.20 GHz | 3.98 | 3.88 | 4.09 | osc bench, schematic |
| `band_high` | highest band frequency | at least 4.40 GHz | 4.64 | 4.54 | 4.73 | osc bench, schematic |
| `band_span` | worst span held by one band's fine range | at least 130 MHz | 245 | 241 | 243 | osc bench, schematic |
| `relock` | relock after a 5 MHz jump, no stored code, worst segment | at most 2.0 µs | 0.853 | 0.886 | 1.58 | model bench, model fitted to schematic block runs |
| `lock_time` | enable to lock, worst of f0 = 4.20, 4.24, 4.28 GHz | at most 20 µs | 15.4 | 17 | 15.9 | as above |
| `lock_time_sweep` | the same, worst of 1610 starts: f0 = 4.20 to 4.28 GHz in 0.5 MHz steps, ten phases of clk_div at the band search | at most 20 µs | 16.2 | 17.9 | 17.2 | as above |
| `chirp_error` | rms error of 1 µs means over the ramps | at most 50 kHz | 5.53 | 14.5 | 11.6 | as above |
| `bandwidth` | −3 dB bandwidth nearest either limit | 1.5 to 3.0 MHz | 2.5 | 2.17 | 1.91 | as above |
| `peaking` | largest peaking | at most 2.0 dB | 1.08 | 1.63 | 1.15 | as above |
| `relock_reload` | relock with reloaded codes (stretch) | at most 1.0 µs | 0.9 | 0.947 | 1.23 | as above |
| `lock_wander_model` | peak of the 100 ns mean in lock | at most 80 kHz | 44.8 | 43.2 | 40.6 | as above |
| `lock_typical` | frequency error over the last 1 µs | at most 100 kHz (tt) | 0.674 | – | – | loop bench, settling run with the phase step: transistor core, fitted behavioural oscillator and divider; schematic |
| `lock_typical_settled` | phase drift between the last two 64-cycle windows | at most 10 ps (tt) | 0.234 | – | – | as above |
| `lock_every_corner` | frequency error over the last 1 µs | at most 100 kHz | 0.674 | 15.9 | 2.44 | as above |
| `lock_every_corner_settled` | phase drift between the last two 64-cycle windows | at most 10 ps | 0.234 | 0.554 | 0.15 | as above |
| `lock_wander` | peak of the 100 ns mean over the phase step run's last 1 µs | at most 80 kHz | 28.1 | 53 | 31.4 | as above |
| `integral_action` | share of a 5 MHz step without feed-forward on the fine DAC after 1.2 µs | at least 40 % | 60.5 | 70.1 | 66.6 | loop bench, settling run with the word step |
| `agree_phase_step` | model against the settling run after the 30 ps phase step, worst cycle | at most 20 % | 17.2 | 17.1 | 23.5 | loop bench, model on the loop bench's fits against the settling run |
| `agree_freq_step` | the same for the frequency error after the 5 MHz word step | at most 20 % | 10.1 | 12.3 | 11 | as above |
| `agree_trace` | phase error over 64 cycles after the word step, in % of its peak | at most 10 % | 8.47 | 12.6 | 7.81 | as above |
| `agree_wander` | model's in-lock wander against the settling run's, in % of the allowance | at most 100 % | 121 | 104 | 175 | loop bench, model on the loop bench's fits against the settling run |
| `logic_replay` | co-simulated runs whose pins differ from the RTL replay | 0 | 0 | 0 | 0 | loop bench, every co-simulated run |
| `transistor_count` | divider periods off the modulator's P | 0 | 0 | 0 | 0 | loop bench, ten cycles on transistors, schematic |
| `transistor_correction` | the loop's correction of the divider's 150 to 180 ps mean offset has the right sign | 1 | 1 | 1 | 1 | as above |
| `power` | power from 1.2 V, output buffer included | at most 50 mW (tt) | 19.8 | – | – | as above |
| `psrr` | regulator rejection at 1 MHz, worst over −40, 27 and 125 °C and 1.14, 1.2 and 1.26 V | at least 30 dB | 18 | 0.0349 | 38.8 | reg bench, schematic |
| `reg_vout` | regulator output at 7 mA, least to greatest over the same | 0.95 to 1.05 V | 0.839 to 1.1 | 0.989 to 1.23 | 0.663 to 0.979 | reg bench, schematic |
| `pump_mismatch` | worst pump up/down mismatch, 10 samples | at most 5 % | 3.12 worst | – | – | pump bench, mismatch samples at tt, schematic |
| `dac_dnl` | worst fine-DAC DNL over codes 16..239, 10 samples | at most 0.5 LSB | 0.426 worst | – | – | dac bench, mismatch samples at tt, schematic |
| `noise_vrefdac` | DAC reference noise at 1 MHz | at most 31 nV/√Hz | 21.1 | 24.1 | 19.8 | bias bench, .noise, schematic |
| `noise_vcm` | V_cm noise at 1 MHz | at most 69 nV/√Hz | 19.6 | 23.8 | 15.9 | bias bench, .noise, schematic |
| `noise_vvar` | varactor bias noise at 1 MHz | at most 22 nV/√Hz | 2.12 | 2.09 | 2.23 | bias bench, .noise, schematic |
| `pump_gain_ratio` | R_p times the pump reference current | 0.11 to 0.14 V | 0.124 | 0.12 | 0.121 | bias bench, schematic |
| `vcm_zout` | largest \|Z_out\| of R_p's return, 10 kHz to 20 MHz | at most 50 Ω | 16.8 | 22.5 | 13.2 | bias bench, AC, schematic |
| `vrefdac_zout` | largest \|Z_out\| of the DAC reference, 10 kHz to 30 MHz | at most 20 Ω | 11.5 | 15.7 | 10 | bias bench, AC, schematic |
| `search_vp_hold` | largest \|vp − V_cm\| during the band search, clk_div at 152 and 146 MHz, over −40 and 125 °C and 1.14 and 1.26 V | at most 5 mV | 1.56 | 1.43 | 2.43 | search bench, schematic |
| `cancel_match` | cancel DAC's full code against the pump's charge for a period | at most 5 % | 3.08 | 4.02 | 4.31 | cancel bench, schematic |
| `logic_bench` | failed checks of the logic bench | 0 (tt) | 0 | – | – | logic bench, Verilated jc_logic around the model |
| `logic_cases` | cases run | at least 8 (tt) | 35 | – | – | as above |
| `logic_reset` | unknown outputs after reset | 0 (tt) | 0 | – | – | Icarus reset test |

## What is built

Every analog block is a transistor-level ngspice subcircuit in `circuits/`, one block a file, with sizes
and their reasons beside the devices. The loop top `circuits/jc_pll.spice` and its core
`circuits/jc_core.spice` only instantiate them. Ports, levels and signs are in
[doc/blocks.md](doc/blocks.md). The coil is a pi model in `models/coil_pi.spice` and stays outside the IP.

| block | what it is | devices |
|---|---|---|
| `bias_bm` | beta-multiplier with start-up, and a V/R generator whose R_x matches R_p | 32 MOS |
| `ldo` | PMOS pass, OTA, filtered I·R + Vgs reference with start-up bypass, 1.0 V | 20 MOS |
| `vref` | V_cm return on a class-AB follower pair, comparator threshold, DAC reference on a shunt regulator, and varactor gate bias | 41 MOS |
| `vco` | NMOS cross-coupled LC, 4-bit MIM bank, two AC-coupled MOS varactors | 13 MOS |
| `outbuf` | CML pair into 100 Ω | 4 MOS |
| `cml23`, `tspc23` | first 2/3 cell in CML at 1.0 V, three TSPC 2/3 cells | 57 + 3 × 28 MOS |
| `refbuf` | AC-coupled self-biased inverter and chain | 8 MOS |
| `pfd` | tristate NAND PFD with a reset delay, and an enable that holds the reset | 74 MOS |
| `cp_tdc` | both pumps, integrating capacitor, StrongARM comparator, one-bit feedback | 86 MOS |
| `cp_cancel` | signed 6-bit current DAC on vp, one array of sink units and a PMOS fold for the source sign, mirrored from the pump reference with its trim, on while clk_ref is low | 43 MOS |
| `prop_rc` | R_p, C_p and a ripple pole near 10 MHz | passives |
| `dac_r2r` | 8-bit rppd R-2R with CMOS switches and two output poles | 33 MOS |

The logic is synthesisable SystemVerilog in `rtl/` under the top `jc_logic`: the register block, the
start-up sequencer with band search, K_fine calibration and pump trim, the frequency counter, the lock
detector, the chirp frame generator with its eight-entry code store, the integral filter with a
second-order requantizer, the code of the cancel DAC that takes the modulator's known quantization
charge off vp, the MASH 1-1 in the divider's clock, and the word synchroniser. The registers are in [doc/registers.md](doc/registers.md) and the
sequence with its cold-start budget in [doc/sequencer.md](doc/sequencer.md). The loop runs co-simulate
`jc_logic` in manual mode through `benches/cosim/jc_logic_cosim.sv`, which sets it up over its register bus.

The model (`model/`, C++17) is an event-driven simulator of the loop around the Verilated `jc_logic`, with
the R-C node, the TDC integrator and the DAC poles solved in closed form between events. The `model`
bench fits its parameters at each corner from short transistor runs of the blocks and then runs it
([doc/model.md](doc/model.md)). It contains the PFD and both pumps with their fitted currents, reset,
delay and charge at zero phase offset; R_p, C_p and the ripple section fitted with R_p returned
through the `vref` cell, so the return's impedance is in R_p; the cancel DAC's charge per unit for
each sign; the TDC's integrator, feedback charge and comparator offset; the ladder's 256 static levels
on its own reference, the reference's sag under the ladder's code-dependent current, and its two
output poles; each band's frequency against vfine in volts, with K_prop and the regulator's pushing;
the divider's delay; and the bias, regulator and oscillator start-up times. It makes `relock`,
`relock_reload`, `lock_time`, `lock_time_sweep`, `chirp_error`, `bandwidth`, `peaking` and `lock_wander_model`, and, on
the loop bench's own fits with the settling runs' behavioural oscillator, the model side of
`agree_phase_step`, `agree_freq_step`, `agree_trace` and `agree_wander`. The `logic` bench closes the loops of the Verilated `jc_logic` around the
model at tt, with a parameter file generated by that bench (`tests/cases/model_params_fitted_tt.txt`), and
runs the Icarus reset test.

The measurements and the bench driver are C++17 (`meas/`, `driver/`), with unit tests on known signals.
`benches/loop_beh.sp` closes the same wrapper around behavioural blocks (`make loop-beh`), and
[doc/loop_dynamics.md](doc/loop_dynamics.md) gives the loop's crossover, zero and poles. Each design failure
met so far has a short note in `doc/failures/`, each attempt at a missed row is in
[doc/attempts.md](doc/attempts.md), and [doc/design_review.rst](doc/design_review.rst) keeps the review.

## Commands

| command | what it does |
|---|---|
| `make loop` | the main job: the closed loop at typical as sign-off runs it, showing its progress, printing its figures and rows, and writing `doc/plots/lock_transient.png`; it installs gnuplot-nox when gnuplot is missing |
| `make test` | builds everything and passes the tests (ctest: measurements, fits, model, replay and the RTL in Icarus; Verilator lint) |
| `make logic-reset` | the Icarus reset test of `jc_logic` |
| `make osc` | the oscillator bench at typical and `doc/plots/tuning_curves.png` |
| `make loop-beh` | the behavioural loop at typical |
| `make loop-full CORNER=tt` | the whole loop on transistors, recorded in `doc/runs/` |

`make` takes `CORNER=tt|slow|fast`. The build needs cmake and g++ (Debian packages). ngspice 45 with the
kit's OSDI models, Icarus Verilog, Verilator and the IHP SG13G2 kit under `$PDK_ROOT` come with the
machine. `make loop` took 11.7 minutes at tt from a clean clone on an otherwise idle machine of 8 processors,
the build included, with the earlier pair of transistor runs; the loop bench itself took 10.6 of them
(32 CPU minutes). It was not timed again with the one transistor run, whose settling run with the phase
step still sets its length.

## Sign-off

The project needs the `signoff` tool, which judges what is built against the specification's limits in
`signoff/jurachirp.limits.toml`, an unchanged copy of the locked file. Only a last line of
**SIGNOFF PASS** is signed off. `signoff/pending` lists every row that is not met yet and every part of the
specification that is not built yet, and CI prints it. CI (`.ci/run`) builds from source, runs
`make test` and then `signoff run` on each configuration in `signoff/`.

## The loop bench

The whole loop on transistors costs about 10 CPU s per simulated ns (`doc/runs/loop_full_tt.txt`), so a
2.4 µs run takes four to five hours a corner (`full_run_estimate_minutes` below). At every corner the loop
bench therefore uses the specification's two-run fallback, and each figure names its run.

1. Two settling runs from the same presets, in parallel: the transistor core (bias, regulator,
   references, reference buffer, PFD, both pumps, TDC, loop filter and DAC) with `jc_logic`
   co-simulated in manual mode, around a behavioural oscillator and divider fitted at that corner to six
   short transistor runs of the oscillator with its real loads. At reference cycle 90 (0.6 µs), once the
   start-up has settled, one run takes a 30 ps reference phase step and runs on in lock for 255 cycles.
   It gives `freq_error_khz` (whole oscillator periods over its last 1 µs against N × 150 MHz),
   `phase_drift_ps` (the change of the mean PFD phase error, with the modulator's known quantization
   phase removed, between the last two windows of 64 cycles), `static_offset_ps` (the raw PFD offset)
   and `lock_wander_khz` (the peak of the 100 ns mean over its last 1 µs). The other takes a 5 MHz word
   step without feed-forward and ends 1.2 µs later. It gives `int_share_pct`, the share of the step on
   the fine DAC 1.2 µs after it, which is zero with the TDC path dead.
2. Ten reference cycles of the whole loop on transistors alone, started from the same presets with the
   reference's first edge on the divider's first edge. One transistor run stopped at that edge finds
   it, and short runs of the settling deck, which holds the same reference buffer and loads, give the
   buffer's delay. The modulator's quantization phase leaves the divider 150 to 180 ps early on
   average from there, so the run starts off the loop's lock point, and the loop must pull the
   divider later. The run gives `tr_division_errors`, `power_mw` and `tr_correction_ok`, which needs
   vp and the oscillator's frequency to fall and the divider, with its quantization phase removed, to
   move later against the reference source (`tr_start_error_ps`, `tr_vp_move_mv`,
   `tr_freq_move_mhz`, `tr_phase_move_ps`). The divider is timed against the source rather than
   clk_ref, because the reference buffer's AC coupling still settles over the first cycles and
   moves clk_ref by up to 50 ps.
3. The model on the settling runs' presets and steps, with the oscillator and divider of the settling
   runs and every other parameter fitted by the model bench's own block runs at that corner. Its traces
   against the settling runs' give `agree_phase_pct`, `agree_freq_pct` and `agree_trace_pct`
   ([doc/agreement.md](doc/agreement.md)).

Every co-simulated run writes the DAC code and P at the logic's pins, and an Icarus replay of the same
RTL from that run's clocks and TDC bits must give the same pins in every cycle (`replay_mismatches`).

Every ngspice run of a command bench (`loop`, `model`) holds one of the machine's run slots, nproc of
them, or `JC_JOBS` when it is set, on one thread. A waiting run takes a free slot only while no run of
a higher priority waits: short runs first (the oscillator fits, probes and block runs), because each
holds up a long run or a whole bench, then the settling run with the phase step and the transistor
run, the two longest, and the settling run with the word step last. CI sets `JC_JOBS` three below
nproc on more than four processors, because sign-off runs its deck benches (`osc`, `reg`, `bias`,
`pump`) beside them and every simulation takes about a third more CPU time when no processor is free.

CPU minutes of each bench in the last CI run on 8 processors:

| bench | tt | slow | fast |
|---|---|---|---|
| `loop` (oscillator fit, two settling runs, the transistor run and its probes, the model's block fits, replays) | 25.0 | 24.1 | 25.0 |
| a whole 2.4 µs transistor run, scaled from the transistor run (`full_run_estimate_minutes`) | 252 | 227 | 244 |
| `model` (block fits, the model and its 1610-start lock sweep) | 3.3 | 3.0 | 3.2 |
| `osc` | 2.8 | 2.3 | 3.0 |
| `search` (four crossings of supply and temperature) | 3.5 | 3.5 | 3.3 |
| `cancel` | 0.1 | 0.1 | 0.1 |
| `reg` (27 points of supply and temperature) | 0.4 | 0.3 | 0.3 |
| `logic`, `bias`, `pump`, `dac` | under 0.5 each | | |
| faults: `ripple_cap_side` reruns `model` at each corner | 3.3 | 3.0 | 3.3 |

CI's cost, measured on clean clones with an empty HOME on this kind of machine (`doc/attempts.md`
has every run):

| processors | `CI wall minutes` | `CI CPU minutes` | limit |
|---|---|---|---|
| 8, the tree with the model's lock sweep and the band search without a recount | 23 | 117 | 30 minutes and 150 CPU minutes |
| 8, the tree with the PFD's enable, the search bench and the regulator rows at 27 points | 24 | 129 | as above |
| 8, the tree with the 43-MOS cancel DAC, the 2 × 77 µm ladder units and the shunt regulator on vrefdac | 21 | 106 | as above |
| 8, the tree with the 112-MOS cancel DAC on vp and the class-AB V_cm return (over budget) | 40 | 195 | as above |
| 8, the tree before the cancel DAC | 27 | 133 | as above |
| 8, the same tree with documents changed, a second run | 29 | 141 | as above |
| 2 (`taskset -c 0,1 bash .ci/run`), the tree with the model's lock sweep and the band search without a recount | 59 | 116 | 90 minutes |
| 2 (`taskset -c 0,1 bash .ci/run`), the tree with the PFD's enable, the search bench and the regulator rows at 27 points | 60 | 116 | 90 minutes |
| 2 (`taskset -c 0,1 bash .ci/run`), the tree with the 43-MOS cancel DAC and the shunt regulator | 55 | 105 | 90 minutes |
| 2 (`taskset -c 0,1 bash .ci/run`), the tree before the cancel DAC | 71 | 131 | 90 minutes |

CPU time is not a fixed price here. The tree with two transistor runs a corner printed 136 CPU minutes
in 24 minutes on an idle machine, and 267 in 56 minutes on a busier day with every processor busy,
where the loop bench alone took 72 CPU minutes at tt; on two processors that day it took 114 minutes.
Most of the loop bench is the two settling runs (about 16 CPU minutes a corner with the 43-MOS cancel
DAC, against 32 with the 112-MOS cell) and the ten transistor cycles (about 7), which the rows need as
they are. Their cost follows the number of MOS instances in the core, because most of the time goes
into the PSP model's evaluation (`doc/failures/cancel-simulation-cost.md`).
