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

@RESULTS@

## What is built

Every analog block is a transistor-level ngspice subcircuit in `circuits/`, one block a file, with the
loop top `circuits/jc_pll.spice` (and its core `circuits/jc_core.spice`) only instantiating them. Ports,
levels and signs are in [doc/blocks.md](doc/blocks.md). The coil is a pi model in `models/coil_pi.spice`
and stays outside the IP. The logic that acts while the loop runs is synthesisable SystemVerilog in `rtl/`
(integral filter with its requantizer, MASH 1-1, word synchroniser), co-simulated in ngspice by d_cosim
and Icarus. The sequencer, band search, calibration, lock detector and register block are not built yet.
In the loop runs their results are presets (band, DAC code, integral gain, pump trim and word), which
the bench driver computes from its own oscillator measurement at the corner.

Measurements and the bench driver are C++17 (`meas/`, `driver/`), with unit tests on known signals.

## Commands

| command | what it does |
|---|---|
| `make loop` | the main job: the closed loop at typical, as sign-off runs it, printing its lock figures and writing `doc/plots/lock_transient.png` |
| `make test` | builds everything and passes the tests (ctest, and the RTL in Icarus and Verilator lint) |
| `make osc` | the oscillator bench at typical and `doc/plots/tuning_curves.png` |
| `make loop-full CORNER=tt` | the whole loop on transistors for 2.4 µs, recorded in `doc/runs/` |

`make` takes `CORNER=tt|slow|fast`. The build needs cmake and g++ (Debian packages), and ngspice 45 with
the kit's OSDI models, Icarus Verilog, Verilator and the IHP SG13G2 kit under `$PDK_ROOT`, which come with
the machine. The plots need gnuplot (Debian package `gnuplot-nox`).

## Sign-off

The project needs the `signoff` tool, which judges what is built against the specification's limits in
`signoff/jurachirp.limits.toml` (an unchanged copy of the locked file). Only a last line of
**SIGNOFF PASS** is signed off. `signoff/pending` lists every row that is not met yet and every part of the
specification that is not built yet. CI (`.ci/run`) builds from source, runs `make test` and then
`signoff run` on each configuration in `signoff/`.

## The loop bench

The whole loop on transistors costs about 8 ms of CPU a time step with the kit's PSP models, so a 2.4 µs
run with the oscillator's 4.6 ps step takes over an hour a corner. At every corner CI therefore uses
the specification's two-run fallback, and each figure names its run.

1. The settling run: the transistor core (bias, regulator, references, reference buffer, PFD, both pumps,
   TDC, loop filter and DAC) with the logic, around a behavioural oscillator and divider fitted on
   transistors at that corner. A 30 ps reference phase step comes at 0.1 µs and a 5 MHz jump with
   feed-forward at 1.2 µs. The run ends at 2.4 µs. It gives `freq_error_khz` and `phase_drift_ps`.
2. Ten reference cycles on transistors alone, started in lock with the divider 30 ps early. They give
   `tr_division_errors` (divider periods against the modulator's word), `tr_correction_ok` (vp falls and
   the phase error shrinks) and `power_mw`.

The whole transistor run is `make loop-full`, and its record is kept in `doc/runs/`.

@CPU@
