# Loop model

The loop model (`model/`) runs the Verilated `jc_logic` from `rtl/` inside an event-driven simulation
of the analog loop. Every event is an edge or a switch: a reference edge, a comparator clock, a
divider edge, a pump switching, a start-up milestone. The logic is evaluated on the clock edges, and
its outputs (enables, band, icp, dac, p, locked) act on the analog at the same instant. Between
events every analog node follows a linear equation with constant inputs, so it is solved in closed
form, and the next divider edge is found from the oscillator's closed-form phase. Nothing is
integrated with a time step. A 300 us chirp run takes about 0.2 CPU seconds.

The parameters come from block benches at the same corner, written to one `params.txt`. For unit
tests and first runs `tests/cases/model_params_tt.txt` holds the nominal design values, typed in and
not fitted. The model bench's own file at tt is kept as `tests/cases/model_params_fitted_tt.txt` for
the logic bench. It must be copied again from the bench after any change to a block that the bench
fits, as its header says.

## Events

| event | what happens |
|---|---|
| clk_ref rising, at k T + delay | the PFD's reference input; a pending register write is put on the bus; the logic is clocked; one cycle record is taken |
| clk_ref falling, T/2 later | the comparator decides `bit = (vint - vcm > tdc_offset)`; the feedback current changes sign; the logic sees the falling edge |
| divider internal edge | the oscillator phase reaches 16 + P cycles; P and the division in force are latched for the next period; the clk_div edge is scheduled `div_delay` later |
| clk_div rising | the PFD's divider input; the modulator is clocked; the period that ended is recorded with its count and division |
| clk_div falling | 2.5 oscillator periods after the rising edge |
| pump switch | `pfd_delay` after a PFD output changes |
| PFD reset | `pfd_reset` after the second of the two edges, which clears both outputs |
| start-up | bias, regulator and oscillator milestones, below |

The reference delay is a sum of steps and at most one sinusoidal phase modulation, evaluated at the
nominal edge time. The PFD is the tristate type: an edge on an input that is already set is ignored.

## Equations

Pumps. With `up` and `dn` the delayed PFD outputs and the bias settled, the proportional pump gives
`I_p = (4 + icp)/8 (up pump_up - dn pump_dn)`, and the TDC pump `I_t = up tdc_up - dn tdc_dn`. While
en_pump is 0 the PFD is held in reset, as in the circuit: no edge reaches the pumps and both outputs
stay low. The proportional pump's source stops while u is above `pump_vp_high`, and its sink while u
is below `pump_vp_low`, the points where a DC sweep of vp with one side on (`fit_range.sp`) finds its
current halved, about ±0.5 V. A side stops at the moment vp reaches that point, found by bisection
of u within the interval, rather than at the next event. Only long pulses get there, as at the loop's
close. In lock both are on together for `pfd_reset` each cycle, and while they
are, each pump carries its fitted charge at zero phase offset over that time instead: `pump_q0 / pfd_reset`
(scaled by the trim) and `tdc_q0 / pfd_reset`. That charge holds the overlap's mismatch and the
switches' injection, which come with every cycle (`doc/failures/model-pump-zero-offset.md`). The TDC
holds the mean phase error where its own charge is zero, so `tdc_q0` moves the lock point by
`-tdc_q0 / tdc_dn`, and `pump_q0` then shifts vp by `pump_q0 f_ref rp` (about 5.6 mV for 15 fC at tt).
Both are unit tests.

Proportional node. With u = vp - vcm and w = vprop - vcm,

    cp du/dt = I_p + I_c - u/rp - (u - w)/rr
    cr dw/dt = (u - w)/rr

I_c is the cancel DAC. While clk_ref is low it carries `(4 + icp)/8 (n q + q0)/(T/2)`, with n the units
of the logic's `cancel` pins, q `cancel_source` or, sinking, `-cancel_sink`, and q0 the cell's own charge
at code 0 (`cancel_zero`), and it is 0 while clk_ref is high. The logic rounds the modulator's phase for that cycle to 1/32 of an oscillator period
(`rtl/jc_cancel.sv`), so the charge cancels the pump's error from the same phase.

Both eigenvalues are real and negative, so the solution is the steady state `u = w = I_p rp` plus two
decaying modes. With the pumps stopped R_p alone takes u to the cancel DAC's share, and nothing resets
it when en_pump rises.

TDC. `cint dvint/dt = I_t - (2 bit - 1) tdc_qfb f_ref`. The feedback runs for the whole reference
period, as in `cp_tdc`, and bit 1 removes charge. vint is held between 0 and vdd. The comparator is
clocked on the falling clk_ref edge and the logic samples the bit on the next rising edge.

DAC. The static level `s` of code `dac` is `dac_levels[dac]`, the ladder's own level at that code
from a DC sweep of the ladder on the `vref` cell with the fine varactor's leakage as its load
(`fit_levels.sp`). The model so carries the ladder's steps at its carries, which move with the corner
and set part of the in-lock wander. The sweep must agree with the operating point's levels at the
oscillator table's codes within 20 uV, or the fit fails. Two real poles follow in cascade:

    vfine(t) = s + d2 e^(-t/τ2) + d1 τ1/(τ1 - τ2) (e^(-t/τ1) - e^(-t/τ2))

with `τi = 1/(2π dac_polei)`, d1 and d2 the distances of the two filter nodes from s at the start.
The code comes from the logic's second-order requantizer, so it can step by a few LSB from one
cycle to the next while its mean follows the integral path (`doc/loop_dynamics.md`).

The ladder draws a current `dac_ref_current[dac]` from vrefdac that depends on every bit (25 µA at 128,
59 µA at 127 at tt), and vrefdac's output impedance is not flat, so each code change makes the
reference sag or bulge for a while (`doc/failures/dac-reference-sag.md`). The impedance is a sum of three real poles,
`Z(s) = Σ r_k / (1 + s/(2π p_k))`, with one state x_k for each pole that settles to `r_k I` at the
present current I. The static levels already hold the settled sag, so only its transient enters:

    s(t) = dac_levels[dac] (1 - Σ (x_k(t) - r_k I) / dac_ref_level)

Each x_k decays as one exponential between events, so the two DAC poles see a constant and three
exponentials, and vfine stays a sum of exponentials (five of them).

Oscillator. Per band, the frequency against vfine is a monotone cubic through the points
(`osc_vfine`, `osc_band_B`). vprop and the regulator add linear terms:

    f = F_B(vfine) + K_prop(f) (vprop - vcm) + osc_kpush (vreg - vreg_nominal)
    K_prop(f) = osc_kprop (f / f_kp)^3

where f_kp is the frequency of band `osc_kprop_band` at code 128, because the varactor's share of the
tank scales its gain with f³. Between events F_B is linearised at the interval's starting vfine. The
frequency is then a constant plus at most eight decaying exponentials, and the phase in cycles is its
closed-form integral. The divider edge is the root of `phase(t) = 16 + P`, found by a bracketed
Newton iteration to 10^-15 of the interval. The linearisation error is far below a femtosecond per
interval, because vfine moves by millivolts between events.

Divider. The period that starts at internal edge k + 1 counts 16 + P, where P is the value that the
modulator set after clk_div edge k. This is the lag-one timing of the transistor chain.

Start-up. en_bias starts the bias, which is ready `bias_start` later. The regulator starts when
en_ldo is high and the bias is ready: `vreg = vreg_nominal (1 - e^(-t/τ))` with `τ = ldo_start / ln 100`,
and the regulator counts as ready at `ldo_start`. The oscillator starts `vco_start` after en_vco with
the regulator ready, at phase 0. Nothing oscillates before. A falling enable stops what depends on it.

Quantization phase. The modulator's word and integer flag are read at its input before each
clk_div edge (`model/jc_logic.vlt` makes just these two signals public). This gives the division n
of each period exactly, and the accumulated quantization phase
`q += (count - n)/(n f_ref)`, which is subtracted from the PFD error as in `meas/phase.cpp`.

## Parameters

Keys are those of `params.txt`. The reader fails with the file and line on an unknown, repeated or
missing key, a value that is not a number, or a wrong count of values.

| key | meaning | from |
|---|---|---|
| `corner` | corner name, one word | the run |
| `f_ref`, `vdd` | reference frequency, supply | the corner |
| `osc_codes` | DAC codes of the oscillator table, at least 3, ascending (16, 72, 128, 184, 239) | `fit_osc.sp` |
| `osc_vfine` | static vfine at those codes, with the varactor load | `fit_osc.sp` |
| `osc_band_0` … `osc_band_15` | frequency at those codes, per band, vprop at vcm | `fit_osc.sp` |
| `osc_kprop`, `osc_kprop_band` | Hz/V of vprop at vcm, and the band of that measurement | `fit_osc.sp` |
| `osc_kpush` | Hz/V of vreg | `fit_osc.sp` |
| `vreg`, `vcm` | regulator output, V_cm | `fit_ops.sp` |
| `pump_up`, `pump_dn` | proportional pump currents at icp = 4 at the lock point | `fit_pump.sp` |
| `pump_q0` | proportional pump's charge a cycle at zero phase offset, icp = 4 | `fit_pump.sp` |
| `pump_vp_high`, `pump_vp_low` | vp above V_cm where the proportional pump's source, or its sink, has fallen to half its current at V_cm | `fit_range.sp` |
| `pfd_reset` | time both pumps are on in lock | `fit_pump.sp` |
| `pfd_delay` | PFD input edge to pump switching | `fit_pump.sp` |
| `tdc_up`, `tdc_dn` | TDC pump currents | `fit_pump.sp` |
| `tdc_q0` | TDC pump's charge a cycle at zero phase offset | `fit_pump.sp` |
| `tdc_cint`, `tdc_qfb`, `tdc_offset` | integrator capacitance, feedback charge a cycle, comparator offset | `fit_tdc.sp` |
| `rp`, `cp`, `rr`, `cr` | R_p, C_p, ripple resistor, and the vprop capacitance (the 2.65 pF ripple capacitor with the varactor, 3.00 pF at tt), with R_p returned through `bias_bm` and `vref` | `fit_rc.sp` |
| `dac_pole1`, `dac_pole2` | the DAC filter's two poles | `fit_dac.sp` |
| `dac_levels` | static vfine at codes 0 to 255, rising, on the `vref` cell with the varactor's leakage | `fit_levels.sp` |
| `dac_ref_level` | vrefdac at code 128 | `fit_dacref.sp` |
| `dac_ref_poles`, `dac_ref_residues` | vrefdac's output impedance with the ladder on it as three real poles (Hz, ascending) and their residues (Ω) | `fit_dacref.sp` |
| `dac_ref_current` | the ladder's current from a fixed source at vrefdac's level, codes 0 to 255 | `fit_dacref.sp` |
| `cancel_source`, `cancel_sink` | charge of one cancel DAC unit over half a reference period at icp = 4, each sign | `fit_cancel.sp` |
| `cancel_zero` | the cancel DAC's own charge over a window at code 0, signed, added in every window | `fit_cancel.sp` |
| `div_delay` | tank edge to clk_div | `fit_div.sp` |
| `bias_start`, `ldo_start` | enable to bias and regulator within 1 % | `fit_start.sp` |
| `vco_start` | en_vco to full swing | `fit_vcostart.sp` |

`fit_dacref.sp` runs `bias_bm`, `vref` and the ladder at code 128 with a test current into vrefdac,
at eight frequencies a decade from 10 kHz to 300 MHz, and sweeps a copy of the ladder on a fixed source
at vrefdac's level for its current. The three poles are the best of a grid of 24 a decade over that band,
with the residues by least squares on the error relative to |Z|, and the fit fails above 10 % rms. At
tt it reads 2.8, 248 and 300 MHz with −3.1, −160 and 170 Ω (6.5 Ω at DC, 4.9 % rms), and the fit
leaves 8.1 and 7.3 % at slow and fast. The regulator before the shunt design read 0.31, 4.5 and 25 MHz
with −6.1, −172 and 185 Ω at tt. The pump's
zero-offset cycle reads about 11 ps early at the PFD's inputs, so `pump_q0` and `tdc_q0` are that
cycle's charges moved back to zero along the down slope.

The fine curve is S-shaped, steep between codes 72 and 184, so the oscillator table has five codes.
The bench first runs every band at code 128, which is all the band search reads. The bands whose code
128 lies between 4.21 and 4.39 GHz, which the loop can lock in, then run the other four codes (seven
bands at tt). The remaining bands take the nearest full band's offsets from code 128, scaled by the
cube of the frequency ratio.

## Interface

The library target is `jc::model` (headers `model/params.hpp`, `model/loop.hpp`, `model/figures.hpp`,
namespace `jc::model`). A `Loop` starts either cold (all blocks off, reset released after two
reference cycles) or from `Presets` (band, code, icp, m, g, word). A preset start clocks the logic
through its power-up states into manual mode before t = 0, with the analog already settled at the
presets. The DAC filter sits at the preset code, vp, vprop and vint at vcm, and the first divider
edge on the first reference edge. This is how the settling run starts. A `Scenario` holds timed
register writes, reference phase steps, sinusoidal phase modulation and a run time. Each reference
cycle gives a `CycleRecord` with the PFD phase error, the error without the modulator's quantization,
the mean frequency over the divider period ending at the paired edge and its target, and code, dac,
vp, vprop, vfine, vint, bit, p and locked. Each divider period gives a `DividerPeriod` with its count
and division. `Loop::disturb` adds a current into vp over an interval, on top of the pump's, for the
logic bench's lock-flag case.

`build/bin/jcmodel PARAMS` prints the rows below as `name = number` lines, with what it found on the
way on stderr. A row that the design misses is printed with its figure. A row that cannot be
measured, because a cold start ends in `cal_fail` or no jump is found, is explained on stderr and
left out, so that sign-off finds it missing. The exit status is non-zero only when the model itself
cannot run (a bad parameter file, an exception inside the loop). `build/bin/jcmodel PARAMS --trace
SCENARIO OUT` writes a step-response trace in the agreement format.

Every row but `lock_sweep_us` comes from three cold starts, at f0 = 4.20, 4.24 and 4.28 GHz. Each starts from
CTRL.enable, holds 2.5 us at f0 after the lock flag, runs two frames, and then closes the loop in
manual mode with the gains that the sequencer calibrated (MAN_GAIN from TRIM, MAN_BAND from STATUS)
at a code computed from the settled code and KFINE. KFINE stays as calibrated, and with it the
quantization cancelling. The 4.20 GHz start does this at f0, the frame's lowest segment, and the
4.28 GHz start at f0 + 115 MHz, the top of the frame's highest segment.

| row | run |
|---|---|
| `lock_us` | enable to the lock flag, the worst f0; when the 100 ns mean at the flag misses by more than 100 kHz, the end of the last 100 ns window within the hold that misses |
| `lock_sweep_us` | `lock_us` of 1610 further cold starts, each held 2.5 us after its flag: f0 from 4.20 to 4.28 GHz in 0.5 MHz steps, each with `vco_start` raised by 0 to 9 tenths of one divider period (N of the frame centre's whole word over band 8 at code 128), so that the first band count meets ten phases of clk_div against clk_ref; the slowest. A start that fails leaves the row out |
| `lock_flag_error_khz` | 100 ns mean at the flag less its target, the largest |
| `relock_us` | first frame (no stored code): for each 5 MHz jump, the time after which the 100 ns mean stays within 100 kHz up to 8 cycles before the next jump; the worst. A jump whose mean strays in the last 2 us of its segment gives its last stray crossing, and stderr says so |
| `relock_reload_us` | the same in the second frame, with reloaded codes |
| `chirp_rms_khz` | rms of 1 us mean frequency errors over every ramp of two frames, 2 us after each jump, wrap and the chirp start left out, ending 8 cycles before the next jump; the worst f0 |
| `bw_mhz`, `peaking_db` | 20 ps sinusoidal reference delay from 50 kHz to 8 MHz, at least 12 us a tone, in the manual runs at 4.20 and 4.395 GHz; the −3 dB frequency nearer to a limit of 1.5 or 3.0 MHz, and the largest peaking |
| `lock_wander_khz` | largest deviation of the 100 ns mean over 2 us in lock, 0.5 us after the flag at each f0 and 6 us after the manual start at the frame's top |
| `model_speed_us_per_cpu_s` | simulated time per CPU second over all runs (a benchmark figure) |

The next jump's code step reaches the DAC five cycles ahead of its word, so a segment is judged up to
eight cycles before the next boundary.

The design-rule presets (`nominal_presets`) take the band whose code lands nearest 128, icp 4, and
m, g closest to a zero at f_c/8, as `doc/loop_dynamics.md` gives them. The trace scenarios use them.

## Trace scenarios

A scenario is a short text file of `key = value` lines with `#` comments, for example
`tests/cases/model_trace_word_step_no_ff.txt`:

| key | meaning |
|---|---|
| `kind` | `phase_step` or `word_step` |
| `step` | reference delay in s, or output step in Hz |
| `feedforward` | `yes` or `no`, word steps only: `yes` writes JUMP with the code step for `step` at the preset code, then WORD_HI with bit 15 |
| `f` | output frequency before the step; the presets follow the design rules for it |
| `band`, `code`, `icp`, `m`, `g`, `word` | optional overrides of the presets (code in LSB with fraction, word in 5.16) |
| `knom` | optional KNOM written before manual mode, the code difference for 115 MHz in 8.8, which sets the quantization cancelling's gain |
| `t_step` | time of the step, at least 64 cycles after the start (default 1 us) |
| `cycles` | cycles written from the step on, at least 150 (default 200) |

The word step writes WORD_LO two cycles ahead and WORD_HI on the step's own edge. The trace starts
at the first reference edge at or after `t_step`, and the phase error is referred to its mean over the
64 cycles before it.

## Checks

The unit tests (`ctest -R model`) hold each closed-form solution against an exact answer or a fine
RK4 integration: the RC node's step, the DAC's two-pole step and its integral, the phase integral
and the divider edge time. A 30 ps phase step and a 1 MHz word step are compared with a linear
loop built from `doc/loop_dynamics.md`, with average pump currents, the TDC's bit density as e over
its full scale, and the ripple and DAC poles. The model follows it within 2.8 ps of the 30 ps step
and within 3.4 ps of the 29 ps peak of the word step. The tests confirm that the same comparison
fails with K_prop or K_I doubled. The DAC with its reference is held against an RK4 integration of its
five states over a code step, and with the residues at zero it must give the bare two-pole answer. A disturbance current of 4 µA into vp must move the settled code by
K_prop · I · R_p / K_code (−1.36 LSB on the typed parameters) within 10 % and let it return when it
ends, and an interval that ends before it starts, or starts in the past, must fail. Garbled, missing, repeated and miscounted parameter files must fail.
The sweep's ten start-up offsets must step by a tenth of the clk_div period that a cold start's
model shows before its first count, and the slowest start is picked in either order, while a sweep
that is empty, holds a failed start or a lock figure that is not a positive number fails.

## Figures

The model bench in the clean-clone CI run of the tree with the lock sweep and the band search
without a recount (`signoff run`, model on parameters fitted to schematic block runs at each corner)
gives:

| row | tt | slow | fast | limit |
|---|---|---|---|---|
| `lock_us` | 15.37 | 17.04 | 15.88 | 20 |
| `lock_sweep_us` | 16.21 | 17.93 | 17.21 | 20 |
| `relock_us` | 0.85 | 0.89 | 1.58 | 2.0 |
| `relock_reload_us` | 0.90 | 0.95 | 1.23 | 1.0 (stretch) |
| `chirp_rms_khz` | 5.5 | 14.5 | 11.6 | 50 |
| `bw_mhz` | 2.50 | 2.17 | 1.91 | 1.5 to 3.0 |
| `peaking_db` | 1.08 | 1.63 | 1.15 | 2.0 |
| `lock_wander_khz` | 44.8 | 43.2 | 40.6 | 80 |

Without the DAC reference's impedance in the model, its sag moved relock to 20 µs and the wander to
298, 118 and 143 kHz at tt, slow and fast (`doc/failures/dac-reference-sag.md`).

With the old regulator the worst wander came in manual mode at the frame's top, 4.395 GHz, and the
logic bench failed three frame-write cases, whose new frames relocked late. On the file refitted with
the PFD's enable the logic bench failed one case, `retry_low_4280`, which passes since the band
search no longer recounts.

## Figures at each corner before the sag

These come from the last CI run before the reference's sag and the pumps' zero-offset charges
(`signoff run signoff/jurachirp.toml`, bench `model`), model on parameters fitted to schematic block
runs at that corner, with the second-order requantizer, the
2.65 pF ripple capacitor, the word-offset pump trim, KNOM at the designed slope, the neighbour band
chosen at the close and the 64-cycle trim. The fits read the ripple resistor and vprop capacitance as
5.00 kΩ and 3.00 pF at tt, 5.60 kΩ and 3.28 pF at slow and 4.46 kΩ and 2.74 pF at fast. The bench took
4.0, 3.7 and 4.2 CPU minutes at tt, slow and fast (`cpu_minutes`), of which the model is about
2 CPU seconds.

| row | tt | slow | fast | limit |
|---|---|---|---|---|
| `lock_us` | 16.69 | 17.06 | 15.75 | 20 |
| `lock_sweep_us` | `lock_us` of 1610 further cold starts, each held 2.5 us after its flag: f0 from 4.20 to 4.28 GHz in 0.5 MHz steps, each with `vco_start` raised by 0 to 9 tenths of one divider period (N of the frame centre's whole word over band 8 at code 128), so that the first band count meets ten phases of clk_div against clk_ref; the slowest. A start that fails leaves the row out |
| `lock_flag_error_khz` | 11 | 10 | 27 | |
| `relock_us` | 0.90 | 0.86 | 1.03 | 2.0 |
| `relock_reload_us` | 0.99 | 0.87 | 1.19 | 1.0 (stretch) |
| `chirp_rms_khz` | 4.0 | 14.0 | 9.7 | 50 |
| `bw_mhz` | 2.49 | 2.45 | 1.92 | 1.5 to 3.0 |
| `peaking_db` | 1.11 | 1.82 | 1.09 | 2.0 |
| `lock_wander_khz` | 64 | 52 | 73 | 80 |
| `model_speed_us_per_cpu_s` | 1248 | 1041 | 1343 | |

The bandwidth and peaking at slow moved from 2.18 MHz and 1.65 dB with the 64-cycle trim, which
picks icp 5 instead of 4 at 4.28 GHz there. The wander rows rose at tt and fast because the lock
flag now comes earlier, and the row samples the 2 µs after it.

In a run before KNOM took the designed slope (the same fits, `signoff sim`), the sequencer calibrated
these gains and codes:

| corner | f0 | band | icp | m, g | K_fine (MHz/LSB) | code at f0 |
|---|---|---|---|---|---|---|
| tt | 4.20 / 4.24 / 4.28 GHz | 8 / 9 / 11 | 4 / 4 / 3 | 5, 2 | 1.90 / 1.97 / 1.98 | 93 / 102 / 95 |
| slow | 4.20 / 4.24 / 4.28 GHz | 11 / 12 / 14 | 5 / 4 / 4 | 6, 2 | 1.77 / 1.77 / 1.80 | 99 / 106 / 95 |
| fast | 4.20 / 4.24 / 4.28 GHz | 3 / 5 / 7 | 3 / 3 / 3 | 5, 2 | 1.96 / 1.98 / 1.99 | 102 / 99 / 95 |

In that run the lock flags came 15.8 to 18.2 us after enable, and in the first frame every jump settled
within 0.71 to 1.12 us. In the CI run the one row missed is the stretch row `relock_reload` at tt and
fast (1.01 and 1.17 us against 1.0 us). The
specification's jitter row is not printed by the bench yet, so sign-off reports it as not measured.

The wander in lock is mostly the modulator's quantization reaching the oscillator through the
proportional path. The integral path cancels it through the DAC with a gain set from the 115 MHz
average of K_fine, so the cancelling is incomplete where the local slope of the S-shaped fine curve
differs from that average. The ripple pole at 10.6 MHz takes much of the quantization off vprop, and
the second-order requantizer no longer moves a code frozen near an integer in single-cycle pulses,
which with the first-order one had moved the 100 ns mean by up to one LSB.

The runs that led to this tree, with the first-order requantizer and the 1 pF ripple capacitor
among them, are listed in `doc/attempts.md`.
