# Design attempts at missed rows

Each entry gives what was tried, the run that judged it and the figure it gave.

## Model rows: relock, relock_reload, lock_wander, bandwidth and peaking

The model bench (`signoff sim signoff/jurachirp.toml model --corner C`) fits the block runs at each
corner and runs the model on them. With the tree as it stands it gives relock 14.55, 18.32 and
19.41 us, relock_reload 17.69, 16.56 and 17.15 us, lock_wander 80.0, 78.0 and 103.5 kHz, bandwidth
1.53, 1.71 and 1.27 MHz and peaking 1.38, 1.55 and 2.76 dB at tt, slow and fast (model, parameters
fitted to schematic block runs).

| attempt | run | result |
|---|---|---|
| Segments judged up to 8 cycles before the next jump, whose code step leads its word by five cycles | `jcmodel` on the tt parameters of the model bench, three-code table | relock 20 us (every segment) to 5.8 us; the last 100 ns before each boundary had read up to 160 kHz |
| Five-code oscillator table in the bands the loop locks in | model bench at tt | K_fine 1.1 to 1.9 MHz/LSB, chirp error 23 to 5.7 kHz; relock 14.55 us, still set by stray crossings |
| Bandwidth sweep over at least 12 us a tone | `jcmodel`, tt | the response at 1.3 and 1.6 MHz read −5.6 and +1.1 dB with 3 us windows, and −1.7 and −3.4 dB with 12 us |

The experiments below were run on copies of the RTL and circuits through `jcmodel` on the fitted
parameters of each corner (tt, slow, fast). A larger ripple capacitor was entered as 1.65 pF more
`cr`, as the model bench's loop-filter fit would read it.

| experiment | relock_us | relock_reload_us | lock_wander_khz | bw_mhz | peaking_db |
|---|---|---|---|---|---|
| the tree as it stands | 14.55 / 18.32 / 19.41 | 17.69 / 16.56 / 17.15 | 80 / 78 / 103 | 1.53 / 1.71 / 1.27 | 1.38 / 1.55 / 2.76 |
| quantization cancelling off | 19.99 / 20.00 / 19.91 | | 166 / 160 / 113 | 1.53 / 1.71 / 1.25 | 1.40 / 1.55 / 2.77 |
| second-order requantizer | 10.57 / 1.43 / 16.37 | 8.33 / 12.67 / 18.07 | 73 / 60 / 80 | 1.53 / 1.71 / 1.28 | 1.37 / 1.55 / 2.76 |
| ripple capacitor 1.65 pF larger (pole near 11 MHz) | 1.29 / 1.05 / 19.45 | 1.39 / 1.05 / 16.31 | 53 / 32 / 81 | 1.62 / 1.91 / 1.33 | 1.53 / 1.56 / 2.91 |
| pump trim with ±2 MHz word offsets | 18.53 / 2.01 / 19.70 | 19.65 / 19.24 / 19.35 | 86 / 80 / 124 | 1.98 / 1.92 / 1.80 | 1.07 / 1.26 / 1.15 |
| word-offset trim and larger ripple capacitor | 1.37 / 0.92 / 1.51 | 1.28 / 1.27 / 1.59 | 62 / 44 / 99 | 2.14 / 2.31 / 1.94 | 1.24 / 1.58 / 1.24 |
| all three | 1.03 / 0.93 / 1.05 | 0.96 / 0.95 / 1.19 | 46 / 31 / 88 | 2.15 / 2.31 / 1.93 | 1.23 / 1.59 / 1.23 |
| ripple capacitor 2.65 pF larger with the word-offset trim | 0.85 / 0.89 / 1.07 | 0.93 / 0.90 / 1.31 | 65 / 45 / 83 | 2.48 / 2.18 / 1.99 | 1.42 / 1.99 / 1.40 |

With all three the remaining wander at fast is 85 to 88 kHz at f0 = 4.24 and 4.28 GHz, where the
frame starts at codes 74 to 82, near the lower knee of the fine curve. There the cancelling gain
from the 115 MHz average of K_fine is too small. Raising it 1.4 times brings those two to 59 and
74 kHz but raises the top of the frame (codes near 140) from 43 to 70 kHz, so one gain cannot serve
the whole frame.

## Cold start and pump trim in the sequencer

These changes were made to `rtl/jc_seq.sv` and judged by `jcmodel` on the parameters that the model
bench fitted at tt, slow and fast (model, schematic fits), and by the logic bench on the typed tt
parameters (`signoff sim signoff/jurachirp.toml logic`). Before them the model gave lock 23.95, 23.39
and 23.93 us, bandwidth 1.53, 1.71 and 1.27 MHz and peaking 1.38, 1.55 and 2.76 dB.

| attempt | run | result |
|---|---|---|
| pump trim by ±874 LSB word offsets instead of code offsets | `jcmodel`, three corners | icp 3 to 4 everywhere; bandwidth 2.00 / 1.94 / 1.80 MHz, peaking 1.11 / 1.30 / 1.13 dB; lock unchanged |
| integral path frozen 32 cycles after each K_fine word step | `jcmodel`, three corners | KFINE 795 to 1119 cycles, lock 22.3 to 25.8 us; the phase of the step still saturated the TDC at the end of the hold |
| word sent 0, 3, 5 or 7 cycles after the code, 32-cycle freeze | `jcmodel`, three corners | five cycles best on the fitted filter (lock flags 20.2 to 22.7 us); with a 48-cycle freeze it raised the typed parameters' KFINE to 740 to 790 cycles |
| boost kept only for acquisition, not for the settling windows | `jcmodel`, three corners | KFINE up to 1432 cycles; the windows waited longer for the residue |
| freeze released early at the first TDC reversal, or after 8 quiet cycles | `jcmodel` and logic bench | fitted KFINE 800 to 1100 cycles; the reversals came while the phase was still large |
| 48-cycle freeze, word two cycles after the code, extra doubling after 48 equal bits (kept) | `jcmodel`, logic bench | lock flags 20.8 to 22.8 / 22.5 to 22.6 / 20.2 to 22.4 us, lock 22.77 / 22.61 / 23.81 us; logic bench 0 failures, typed KFINE 435 to 508 cycles |
| settling windows compared at 200 kHz instead of 100 kHz | `jcmodel`, `jc_logic_tb` | fitted lock 21.6 / 23.2 / 23.8 us; the Icarus start with K_fine 1.8 MHz/LSB then waited two more lock windows and missed its 3300 cycles |
| KNOM 62.5 LSB (1.84 MHz/LSB) as reset value, with the kept sequence | `jcmodel`, logic bench | lock flags 18.6 to 20.6 us, lock 20.25 / 20.51 / 23.03 us; logic bench 4 failures (typed starts 20.8 us, the −50 % K_fine start ended in FAIL) |
| slope through the close's settled code and the search's last count at code 128 | computed from the nine fitted starts | the 115 MHz preload would miss by −23 to +40 MHz, against +27 to +46 MHz with KNOM |

The lock row at fast is set after the flag: the 100 ns mean strays past 100 kHz in the hold at
4.24 GHz, and the wander at fast is 174 kHz with the trimmed icp 3, against 103 kHz with icp 0 and 1.

## Cold start on the oscillator as designed

KNOM now resets to the 115 MHz code difference of the fitted tt oscillator (59.60 LSB), and the
logic bench runs on the tt parameters of the model bench, kept as
`tests/cases/model_params_fitted_tt.txt`. Each change below was added to the one before and judged
by `jcmodel` on the parameters that the model bench fitted at tt, slow and fast (model, schematic
fits), and by `build/bin/jclogic tests/cases/model_params_fitted_tt.txt`. The jc_intfilt of the
tree (second-order requantizer) was in place for every run.

| attempt | run | result |
|---|---|---|
| the tree as it stood, KNOM 82.14 LSB | `jcmodel`, three corners | lock 22.77 / 22.61 / 24.41 us, KFINE 790 to 1078 cycles |
| KNOM reset 59.60 LSB | `jcmodel`, three corners | lock 19.86 / 21.55 / 22.76 us, KFINE 598 to 1034 cycles |
| freeze of the step back held until the TDC is 16 cycles off its rail, at most 112 cycles more | `jcmodel`, three corners | lock 19.87 / 19.93 / 22.76 us, KFINE 507 to 849 cycles at tt and slow, fast unchanged |
| calibration windows agreeing within 200 kHz instead of 100 kHz | `jcmodel`, three corners | lock 19.45 / 19.51 / 22.76 us |
| LOCKWAIT on 64-cycle windows | `jcmodel`, three corners | lock 17.74 / 18.06 / 20.63 us, flags 15.71 to 18.97 us; logic bench: K_fine 1.0 MHz/LSB ends in FAIL |
| the same with 100 kHz calibration windows | `jcmodel`, logic bench | lock 18.17 / 18.23 / 21.36 us; K_fine 1.0 MHz/LSB and 50 % low end in FAIL |
| step back with the gain and threshold of the difference just measured (kept) | `jcmodel`, logic bench | lock 17.74 / 18.06 / 20.63 us; K_fine 1.0 MHz/LSB locks in 27.6 us, 50 % low in 26.6 us |
| ramp windows judged against the move of the window before (kept) | logic bench | detector reports lock from 6.8 us into each ramp, against 18.7 us on two ramps |
| frame write with the fine curve scaled by 0.7, 0.75 or 0.8 | logic bench | the band of 4.20 GHz would need codes 274, 261 or 249 for the 4.28 GHz frame, and no search ran |

The fast row is set by the wander in lock after the flag (135 kHz), not by the sequence, whose
flags are 17.18 to 18.97 us there.

## Cold start with a band retry

The logic bench's `retry_low` and `retry_high` cases squeeze the searched band so that f0 lies 2 MHz
below its code 16, or f0 + 115 MHz 2 MHz above its code 239. Each change below was added to the one
before unless the row says otherwise, and judged by the logic bench on the tt file and on the model
bench's parameters of slow and fast, and by `jcmodel` at the three corners (model, schematic fits).
Times are from enable to the lock flag.

| attempt | run | result |
|---|---|---|
| the tree as it stood: a code outside 16..239 after K_fine closes and calibrates the neighbour again | logic bench, tt | high retries 22.1 / 22.1 / 25.4 us; low ones end in FAIL at the close's time-out |
| neighbour decided at the close from the settled code and the top at KNOM, a close timed out on the TDC's rail tries the side it heads for, a top above the band carries on in the band above | logic bench, tt | low retries 20.7 to 23.0 us, high ones 18.7 to 20.6 us |
| edge probe after 20 LSB of travel, 48 cycles of hold and 64 of count | logic bench, three corners | low retries 18.1 to 22.4 us, high ones 18.7 to 21.4 us |
| step back after a long slew toward the preload (kept) | logic bench, slow | low retry at 4.20 GHz 22.4 to 20.1 us |
| close at f0 + 115 MHz and one step down to f0, with no step back (not kept) | logic bench, three corners | normal starts 0.5 to 1.5 us shorter at tt and fast, one 0.9 us longer at slow; a start below the band shows only after the top's windows, and low retries took 20.3 to 28.2 us |
| trim counts of 64 cycles (kept) | logic bench, `jcmodel` | every start 0.85 us shorter; icp 5 instead of 4 at slow and 4.28 GHz, peaking 1.63 to 1.82 dB |
| step back's windows left to LOCKWAIT, whose lock window gives the f0 code (not kept) | logic bench, `jcmodel` | lock_wander 84 kHz at tt, K_fine 1.0 MHz/LSB ends in FAIL, high retries up to 24.5 us |
| probe of 16 cycles of hold and 48 of count (not kept) | logic bench, tt | K_fine 1.0 MHz/LSB and −50 % end in FAIL |
| freeze hold at the close in the neighbour band (not kept) | logic bench, three corners | low retries 1.0 us shorter to 1.6 us longer |
| the window after a late first count taken once more (kept) | logic bench, fast | search 675 cycles instead of 874, starts 1.3 us shorter |
| step back after a move up held 48 cycles only (kept) | logic bench, three corners | high retries up to 1.1 us shorter |
| probe after 14 LSB at the close (not kept) | logic bench, tt | low retries 0.5 to 0.9 us shorter; 20 LSB kept against the 9 LSB that normal closes run |
| re-close after a loss judged on 128-cycle lock windows (kept) | logic bench | `loss_escalation` passes at tt, slow and fast |
| the model with the V_cm buffer, logic as it stood | logic bench, tt | 2 failures: low retry at 4.28 GHz 20.01 us (one more calibration window, means 209 kHz apart), K_fine 1.0 MHz/LSB flag −100 kHz off; with the buffer keys at 0, worst retry 19.61 us and that flag +61 kHz |
| boost dropped in the K_fine settling windows (not kept) | logic bench, tt | 5 failures: high retries 22.5 and 23.3 us, K_fine 1.0 MHz/LSB and the refit frame end in FAIL |
| boost kept for the first settling window only (not kept) | logic bench, tt | 3 failures: high retries 20.35 and 20.75 us, K_fine 1.0 MHz/LSB ends in FAIL |
| calibration windows agreeing within 250 kHz (not kept) | logic bench, tt | low retry 19.59 us; K_fine 1.0 MHz/LSB read 1.09 % low |
| cancelling four times stronger, K_fine 1.0 MHz/LSB start only (not kept) | logic bench's start, tt | wander after the flag 43 kHz instead of 118 kHz; not run on a frame, whose middle is steeper |
| calibration windows agreeing within 300 kHz (not kept) | logic bench and `jcmodel`, tt | 0 failures; retries 17.71 to 19.59 us, worst flag miss 44 kHz; model bench lock 16.93 us (17.36 us with 200 kHz) |
| V_cm follower at 320 uA instead of 40 uA, its output under 160 ohm at every corner, 200 kHz agreement kept (kept) | logic bench on the refitted tt file, 200 and 300 kHz alike | 0 failures; worst retry 19.59 us, K_fine 1.0 MHz/LSB flag 72 kHz off |

## Second-order requantizer and a 2.65 pF ripple capacitor

These entries were run on the RTL and circuits of the tree, with `prop_rc` at C_r = 2.65 pF
(42 µm square). The model bench was rerun in a copy of the tree at tt, slow and fast, and its fits
read cr = 3.00, 3.28 and 2.74 pF. `jcmodel` was then run on those parameters, with cr set back to the
earlier fits (1.35, 1.46 and 1.25 pF) for the rows with the 1 pF capacitor and with the first-order
requantizer put back in a copy of the RTL for its rows. The oscillator fit had moved since the first
table, so its first row is the baseline here. Sequencer A is `jc_seq` with the word-offset pump trim,
and sequencer B adds the preloaded step back of the K_fine calibration and the longer freeze there.

| experiment | relock_us | relock_reload_us | lock_wander_khz | bw_mhz | peaking_db | chirp_rms_khz | lock_us |
|---|---|---|---|---|---|---|---|
| A, first-order, 1 pF | 19.94 / 15.58 / 19.87 | 19.10 / 8.73 / 19.82 | 109 / 83 / 124 | 1.97 / 1.91 / 1.79 | 1.12 / 1.35 / 1.02 | 4.9 / 15.1 / 10.8 | 23.77 / 23.33 / 23.93 |
| A, second-order, 1 pF | 19.75 / 1.45 / 19.86 | 19.15 / 8.65 / 19.89 | 103 / 70 / 129 | 1.96 / 1.90 / 1.81 | 1.13 / 1.35 / 1.02 | 4.7 / 15.1 / 10.8 | 23.77 / 23.33 / 23.93 |
| A, first-order, 2.65 pF | 0.93 / 1.03 / 18.97 | 1.43 / 1.23 / 19.87 | 73 / 60 / 81 | 2.49 / 2.18 / 2.46 | 1.12 / 1.63 / 1.12 | 4.1 / 16.6 / 8.3 | 22.73 / 24.81 / 22.63 |
| A, second-order, 2.65 pF (the model bench's own rows) | 0.95 / 0.95 / 1.21 | 1.37 / 0.97 / 1.25 | 66 / 50 / 63 | 2.49 / 2.18 / 1.91 | 1.11 / 1.63 / 1.11 | 4.0 / 16.5 / 9.8 | 22.73 / 23.69 / 23.13 |
| B, first-order, 1 pF | 16.87 / 15.13 / 19.94 | 18.85 / 10.05 / 19.86 | 74 / 175 / 107 | 1.96 / 2.16 / 1.80 | 1.14 / 1.20 / 0.99 | 4.8 / 15.3 / 10.7 | 17.31 / 18.14 / 19.82 |
| B, second-order, 1 pF | 12.57 / 14.75 / 19.58 | 18.25 / 12.44 / 19.56 | 69 / 63 / 97 | 1.97 / 2.16 / 1.80 | 1.14 / 1.17 / 0.99 | 4.7 / 15.3 / 10.6 | 17.31 / 17.75 / 17.36 |
| B, first-order, 2.65 pF | 1.95 / 1.11 / 1.49 | 1.45 / 1.10 / 7.47 | 53 / 50 / 69 | 2.10 / 2.18 / 1.92 | 1.28 / 1.65 / 1.12 | 4.2 / 14.3 / 9.9 | 16.75 / 17.76 / 17.33 |
| B, second-order, 2.65 pF | 0.92 / 0.98 / 1.12 | 0.99 / 0.96 / 1.97 | 45 / 27 / 57 | 2.11 / 2.18 / 1.92 | 1.29 / 1.66 / 1.12 | 4.1 / 16.6 / 9.8 | 16.75 / 18.19 / 17.33 |

The capacitor was chosen on the earlier fits with sequencer A and the second-order requantizer, by
adding to cr in copies of the parameters, scaled by the capacitor corner (1.1 at slow, 0.9 at fast).

| cr added at tt | ripple pole at tt | relock_us | lock_wander_khz | peaking_db |
|---|---|---|---|---|
| 1.45 pF | 11.4 MHz | 1.31 / 0.95 / 1.33 | 87 / 47 / 88 | 1.22 / 1.57 / 1.23 |
| 1.65 pF | 10.6 MHz | 1.08 / 0.94 / 1.22 | 41 / 28 / 82 | 1.22 / 1.63 / 1.24 |
| 1.85 pF | 10.0 MHz | 0.91 / 0.93 / 1.01 | 56 / 35 / 164 | 1.26 / 1.73 / 1.29 |

The wander row is the largest of five 2 us windows, so one stray window sets it. At 1.85 pF the
164 kHz at fast came from the window 0.5 us after the lock flag at f0 = 4.20 GHz, while the same
corner in manual mode read 28 kHz.

## Ripple capacitor fault for the 2.65 pF capacitor

The fault patch was written again for the 42 µm capacitor. Each slip below was first entered as the
cr or rr that the loop-filter fit would read, in copies of the parameters of the clean model bench at
slow and fast (cap_cmim at 1.5 fF/µm², scaled by the capacitor corner, 1.1 at slow and 0.9 at fast),
and run through `jcmodel` (model, schematic fits). The kept slip was then run through the model bench
itself on a patched copy of the tree at tt, slow and fast.

| slip in `prop_rc` | C_r or R_r | peaking_db slow / fast | lock_us slow / fast |
|---|---|---|---|
| none | 2.65 pF | 1.66 / 1.12 | 18.19 / 17.33 |
| l = 92 µm, w = 42 µm | 5.8 pF | 3.22 / 1.41 | 18.91 / 17.71 |
| 72 µm square | 7.8 pF | 4.70 / 1.95 | 20.06 / 17.91 |
| l = 142 µm, w = 42 µm | 9.3 pF | 5.56 / 2.40 | 22.27 / 17.87 |
| 82 µm square (kept) | 10.1 pF | 5.86 / 3.06 | 23.57 / 17.69 |
| 92 µm square | 12.7 pF | no figure, every cold start at slow ends in cal_fail | |
| R_r l = 88.4 µm | 11.5 kΩ | 3.50 / 1.31 | 18.79 / 17.57 |
| R_r l = 98.4 µm | 12.8 kΩ | 3.93 / 1.44 | 18.38 / 17.59 |

Fast sets the choice, because its lower resistor and capacitor put its ripple pole highest. On the
patched copy the model bench fitted cr at 10.45, 11.47 and 9.44 pF and read peaking 4.09, 5.81 and
3.03 dB at tt, slow and fast, against 1.29, 1.66 and 1.12 dB on the clean tree. Every cold start
locked, with lock 18.74, 24.97 and 19.02 us.

## Settling run: lock_wander

The row holds the peak of the 100 ns mean frequency over the last 1 us of the loop bench's jump run
(transistor core with a fitted behavioural oscillator and divider, schematic). Runs carried to 3.4 us,
so that the window starts well after the jump.

| attempt | run | peak / rms |
|---|---|---|
| first loop as built | settling run at tt, 3.4 us | 280 / 117 kHz |
| bleeder on vrefdac, so that code bursts no longer dip the DAC reference | settling run at tt | 186 / 84 kHz |
| bleeder, and the modulator's known quantization cancelled in the integral path (`+cancel` in the co-simulated jc_loop) | settling runs at tt, slow and fast | 148, 65 and 106 kHz peak |
| DAC fed from an ideal reference, cancelling on, to bound what the reference still adds | settling run at tt | 130 / 60 kHz |
| bleeder, second-order requantizer and the 2.65 pF ripple capacitor, cancelling off as the loop bench runs today | loop bench at tt, slow and fast, whose jump run ends 1.2 us after the jump, so its last 1 us still holds the relock transient | 262, 426 and 228 kHz peak |

What is left at tt with the cancelling on is mostly the modulator's quantization through the
proportional path, 74 kHz rms on vprop against 55 kHz in the behavioural loop, which points at the
pump and PFD folding quantization noise into the band. The loop bench does not apply the cancelling
yet, because its runs co-simulate jc_loop from presets rather than jc_logic, which enables it in lock.

The loop bench then co-simulated `jc_logic` in manual mode with the cancelling on, and the row moved
to the phase step's run, which runs on in lock for 255 cycles after the step.

| attempt | run | peak / rms |
|---|---|---|
| jc_logic in manual mode, cancelling on, window 165 to 255 cycles after the 30 ps step | loop bench (`signoff sim`) at tt, slow and fast | 95, 150 and 270 kHz peak |
| the same presets without a step, cancelling on (`+knom=14427`), 0.4 to 1.4 us | settling run at fast | 360 / 137 kHz |
| the same run with the cancel gain at zero (`+knom=1`) | settling run at fast | 66 / 34 kHz |
| the same run with a third of the cancel gain (`+knom=4809`) | settling run at fast | 97 / 47 kHz |
| the same at slow, cancel gain zero against the phase step's run with it on | settling runs at slow | 34 / 17 kHz against 157 / 72 kHz |

On transistors the cancelling now adds wander instead of removing it, four to five times. The model
on the same presets gives about 25 kHz either way, and its cold starts need the cancelling: without it
`lock_wander_model` reads 215, 173 and 194 kHz and the relock rows fail (a build of the model with
the cancel gain held at zero). A cycle-by-cycle comparison at fast found the phase errors, P, TDC bit
densities and DAC codes of the two loops in step, and the difference in vfine itself. The R-2R legs
turn on later than they turn off, so every crossing of code 128 takes about 3.8 pV s from vfine, and
the cancelling makes the code cross it on 7 % of the cycles (`doc/failures/dac-major-carry-cancel.md`).
Resizing the predriver on vdd moves the skew at every corner alike; feeding it from vrefdac leaves a
fixed skew to trim, which is not done yet. At slow the same pattern bench shows only 0.02 mV, while
the cancelling still raises the wander from 34 to 157 kHz, so a second cause remains there. The row
stays listed, and switching the cancelling off would meet it on transistors and break the model's
relock rows.

A leg with a predriver for each switch half was then tried (not kept), and settling runs with the
rungs trimmed for one corner at a time found the cause in the ladder's static step at code 128
(`doc/failures/dac-major-carry-cancel.md`). Settling runs without a step, cancelling on, 100 ns means
over 0.4 to 1.4 us (schematic transistor core):

| attempt | run | peak / rms |
|---|---|---|
| split predrivers, each switch gate swinging to its own source's supply (glitch at the carry +0.01 mV at fast, was +0.36; not kept) | settling run at fast | 307 / 119 kHz |
| split predrivers, rungs 38.903 um so that the DNL at 128 is 0 at fast (+0.099 LSB as drawn) | settling run at fast | 56 / 20 kHz |
| old leg, last rung 39.02 um so that the DNL at 128 is 0 at slow (-0.108 LSB as drawn) | settling run at slow, against 142 / 65 kHz as drawn | 70 / 40 kHz |

With one ladder for every corner, the row needs the DNL at 128 within about 0.02 LSB at fast and
0.035 LSB at slow. The switches' on-resistance against the 20 kOhm legs sets its spread: three times
the switch width gives +0.031 and -0.039 LSB at fast and slow (static runs), still short of that and at
three times the gate charge on vrefdac. The ladder keeps its drawn rungs, and the row stays listed.

The cancelling then moved off the integral path onto vp (`cp_cancel`, `doc/loop_dynamics.md`), and
R_p's return became a class-AB follower pair. Loop bench (`signoff sim signoff/jurachirp.toml loop`) at
each corner, phase step run, last 1 us, schematic transistor core:

| attempt | run | tt | slow | fast |
|---|---|---|---|---|
| integral-path cancelling held at zero, nothing else changed (rerun of the CI settling runs) | settling runs, peak from K_fine·vfine + K_prop·vprop | 81 kHz | 79 kHz | 79 kHz |
| cancelling on vp, first cell (5 units of 2.2 uA, latched inputs), stiff V_cm return | loop bench at tt | 103 kHz | | |
| cancelling on vp, lean cell (6 bits of 1/32 period with error feedback), stiff V_cm return | loop bench at each corner | 106 kHz | 57 kHz | 63 kHz |
| 43-MOS cell, one sink array and a PMOS fold of 32 µm by 0.5 µm with 8 standing units, class-AB V_cm return | loop bench at tt | 100.0 kHz | | |
| 43-MOS cell, fold of 16 µm by 0.25 µm with 16 standing units | loop bench at tt | 85.3 kHz | | |
| 43-MOS cell and 2 × 77 µm ladder units together, DAC reference as before | clean-clone CI run | 74.7 kHz | 71.2 kHz | (stopped) |
| the same with the shunt regulator on vrefdac (`doc/failures/dac-reference-sag.md`) | clean-clone CI run | 28.8 kHz | 48.1 kHz | 28.3 kHz |

The row is met at slow and fast. At tt the fine path alone carries 112 kHz peak while the code stays
within 132 to 135, where the fitted static steps of the ladder are within 0.03 LSB, and the model on the
same presets with those levels wanders 41 kHz. What is left at tt is the DAC's dynamic error under the
requantizer's and the TDC's code activity, which the model does not have; the row stays listed.

The CI run of the final tree (`.ci/run` on a clean clone) then read 76.6, 59.5 and 62.8 kHz at tt, slow
and fast with the cancel units 3 % narrower, so the row is met at every corner.

The 43-MOS cell (`doc/failures/cancel-simulation-cost.md`) misses the row at tt again. With the
first fold the proportional path's share of the 100 ns mean moved over 109 kHz peak to peak
against 67 kHz with the 112-MOS cell, and a deck that drives the cell alone with a random code
sequence traced it to the fold carrying part of each code into the next cycle
(`doc/failures/cancel-fold-memory.md`). The faster fold brings the peak to 85.3 kHz, 45.2 kHz rms
against 40.2 kHz. Its source sign sits 2.5 to 3 % below the sink at tt on the cancel bench, and the
112-MOS cell's signs differed by about 2 % the other way. Slow and fast were not run with the new
cell. The row stays listed.

Most of the wander was the DAC reference's sag under the ladder's code-dependent current, which the
comparison of the model with the settling runs found. With `vrefdac` made a shunt regulator the CI run
reads 28.8, 48.1 and 28.3 kHz, and the row is met at every corner. The CI run before it, with the
43-MOS cell and the new ladder but the old reference, read 74.7 and 71.2 kHz at tt and slow and
stopped at fast on the cancel fit (`doc/failures/cancel-code0-fast.md`).

## DAC mismatch: dac_dnl

The `dac` bench sweeps the ladder on its own `vref` and bias, with the fine varactor's leakage, over every
code, and the row takes the worst |DNL| over codes 16 to 239 in ten fixed-seed mismatch samples at tt.

| attempt | run | worst of ten samples |
|---|---|---|
| ladder as drawn (1 um wide rppd legs of two 38.6 um units, rungs 38.95 um), first tree with the row | `signoff sim signoff/jurachirp.toml dac --corner tt`, before the `vref` redraw | 0.36 LSB |
| the same ladder, samples drawn again with the redrawn `vref` in the netlist | CI run of the final tree | 0.74 LSB (sample 6), 0.09 to 0.48 in the others |
| the same ladder, rerun | `signoff sim signoff/jurachirp.toml dac --corner tt` | 0.74 LSB (sample 6), step at code 128 spread by 0.37 LSB (standard deviation) |
| the same ladder with mismatch in one group of devices at a time (rppd units, switches, references) | copies of the `dac` deck, seeds 1 to 40 | 0.73, 0.08 and 0.07 LSB in 40 seeds; step at code 128 spread by 0.30, 0.013 and 0.004 LSB |
| units of 2 × 77 µm, rungs 77.7 µm, C1 unchanged | copy of the `dac` deck, seeds 1 to 10 | 0.29 LSB (sample 6); the step without mismatch +0.069 LSB at tt, the second pole 1.6 % low |
| units of 2.5 × 96.22 µm, rungs 96.78 µm | as above | 0.47 LSB, with the step at code 128 at −0.20 LSB without mismatch, as the rungs were not re-set; not pursued |
| units of 2 × 77 µm, rungs 77.695 µm, C1 27.85 µm | `signoff sim signoff/jurachirp.toml dac --corner tt` | 0.29 LSB (sample 6), 0.05 to 0.24 in the others, step at code 128 spread by 0.17 LSB |
| the same ladder, samples drawn again with the shunt regulator in `vref` | clean-clone CI run | 0.43 LSB (sample 5), 0.07 to 0.34 in the others |

The rppd units set the spread, and four times their area halved it (`doc/failures/dac-mismatch-legs.md`).
The switches add almost nothing, so they were left as drawn.

The same ladder sits in every loop run, so the loop bench was run at tt on the old and the new ladder
(`signoff sim signoff/jurachirp.toml loop --corner tt`, settling runs on the schematic transistor core).
Both settled at band 9 with the code at 132 to 135, away from any major carry. The wander figures
marked as a proxy come from the settling run's raw file, as 100 ns means of the behavioural
oscillator's frequency from vfine and vprop over the last 1 µs. On the two bench runs the proxy read
77.1 and 99.5 kHz against the bench's 76.6 and 100.2 kHz.

| attempt | run | `lock_wander_khz` peak / rms | `agree_phase_pct` | `agree_freq_pct` | `agree_trace_pct` | `agree_wander_pct` |
|---|---|---|---|---|---|---|
| old ladder, rerun | loop bench, tt | 76.6 / 40.2 | 22.2 | 6.4 | 5.56 | 136 |
| 2 × 77 µm units | loop bench, tt | 100.2 / 39.6 | 24.0 | 6.1 | 6.00 | 186 |
| 2 × 77 µm units on the old ladder's presets (code 133.414, KNOM 14985, its oscillator fit) | the phase step's settling run alone, proxy | 67.4 / 29.5 | | | | |

The loop bench takes its presets from transistor runs of the oscillator, and the ladder sits in
those runs too. With the new ladder they moved by very little: the code's fraction went from 133.414
to 133.428, KNOM from 14985 to 14990, f0 by 26 kHz and K_fine by 0.03 %. On the old ladder's presets
the new ladder wanders less than the old one, so the ladder does not add wander. The peak of the 100 ns
mean is that sensitive to the presets. The model shows the same: on the new run's parameters,
`jcmodel`'s phase step reads 35 to 57 kHz peak in 15-cycle means of its trace as the starting code
moves from 133.40 to 133.45, and the old ladder's levels (at most 1.9 µV away) turn 52 into 43 kHz at
the same start. `lock_wander` at tt
is not met on this tree (`signoff/pending`).

## Agreement of the model with the settling runs

The loop bench runs the model on the settling runs' presets (`doc/agreement.md`). Figures in % from
`signoff sim signoff/jurachirp.toml loop` at each corner on the final tree of this change, model on the
loop bench's block fits with the settling runs' linear oscillator, against the settling runs (schematic).

| attempt | corner | `agree_phase_pct` | `agree_freq_pct` | `agree_trace_pct` |
|---|---|---|---|---|
| model stepped at the same edge as the settling run (0.6 us) | tt | 25.6 | 13.8 | 8.75 |
| | slow | 63.2 | 19.4 | 15.5 |
| | fast | 20.1 | 31.1 | 9.76 |
| model stepped 360 cycles later, where it has settled | tt | 18.1 | 14.7 | 11.2 |
| | slow | 19.6 | 19.9 | 8.42 |
| | fast | 17.3 | 29.5 | 9.42 |

At slow the model from the same presets still drifted by 17 ps at 0.6 us, which shifted its whole
phase trace. The word step's traces agree within 2 ps for the first 30 cycles at tt. After that the
transistors turn the phase error back a few cycles earlier than the model (135 against 142 ps at the
peak), so `agree_trace` reads 11.2 % at tt. At fast the frequency row's worst cycle is one divider
period on transistors 1.5 MHz below its neighbours (cycle 62, −703 kHz against the model's 772 kHz),
of the size that the DAC's major-carry dip gives for one cycle (`doc/failures/dac-major-carry-cancel.md`).

The tt difference comes from the V_cm buffer, whose output impedance adds to R_p near the crossover
on transistors and not in the model (`doc/failures/model-vcm-buffer-impedance.md`). Both of the
following were run at every corner with the loop bench and the model bench (`signoff sim`), and
neither is applied, because the stiff buffer moves `agree_phase_pct` over its limit at slow and fast.

| attempt | corner | `agree_phase_pct` | `agree_freq_pct` | `agree_trace_pct` |
|---|---|---|---|---|
| the buffer's network fitted into the model, buffer as drawn (recorded runs replayed through the model) | tt | | | 3.89 |
| | slow | | | 9.58 |
| | fast | | | 2.69 |
| and the buffer's follower at 320 uA, with a predriver for each DAC switch half | tt | 14.5 | 8.83 | 3.62 |
| | slow | 25.1 | 15.9 | 4.00 |
| | fast | 21.9 | 10.8 | 3.55 |

With the buffer as drawn, the first row's model reads 2.69 dB of peaking at slow in the model bench.

Then R_p's return was made stiff (`vref`, 17 to 23 Ω), the model's filter was fitted through it, the
model took the ladder's 256 levels, and the cancelling moved onto vp. Same runs:

| attempt | corner | `agree_phase_pct` | `agree_freq_pct` | `agree_trace_pct` | `agree_wander_pct` |
|---|---|---|---|---|---|
| stiff return, model fitted through `vref`, ladder levels, cancelling on vp | tt | 21.9 | 5.24 | 4.52 | 243 |
| | slow | 24.5 | 12.1 | 3.70 | 170 |
| | fast | 23.5 | 9.13 | 3.70 | 46.7 |

`agree_freq_step` and `agree_trace` are met at every corner. After the phase step the model overshoots
by 4.6, 6.5 and about 5 ps at tt, slow and fast and settles back slowly, while the transistor core at
slow recovers more slowly over the first 40 cycles (−10.4 against −4.5 ps at cycle 32) and hardly
overshoots. A lower small-signal gain of the pump on transistors was checked and ruled out: at slow the
pump's charge against the divider's offset gives 420/426 uA (up/down) for ±200 ps, 459/434 uA for
±50 ps and 510/391 uA for ±20 ps (`fit_pump.sp` at slow with those offsets), close to the model's
fitted 420 uA. `agree_wander` misses where the transistor core wanders more than the model (tt and
slow), for the reason in the lock_wander section.

### Phase step and wander, cycle by cycle

The settling runs' raw files (phase step run, schematic transistor core, CI run) were read cycle by
cycle against the model's records on the same presets: phase error, vp and vprop, vint, the TDC bit,
the DAC code and vfine, split by the behavioural oscillator's K_prop and K_fine.

- At tt and fast the worst cycles (83 and 109) lie in a level shift of the run, not in its overshoot.
  The run settles 5 to 6 ps above its own 64-cycle level before the step and holds there for the
  remaining 1.3 µs, with vprop 0.85 mV higher and vfine 0.3 mV lower than before the step (tt). Its TDC
  gives 98 ones in those 195 cycles, and 30 in the 60 before the step, so the integral path sees no
  error either side, where an ideal integrator would have turned 6 ps into about 7 net bits. The model
  comes back to 2 ps. With vint held at 5 to 30 mV either side of V_cm (`cp_tdc` and the PFD, tt) the
  TDC's charge a cycle moves by 0.4 fC at most, so a leak at vint does not explain it. Not found yet.
- At slow the run's TDC gives 3 net bits in the first 40 cycles and the model's 5, so the model's
  integral path moves 0.04 LSB further, which is its 3 ps more overshoot.
- The model at slow drifted 20 ps over its first microsecond from the presets, because its pumps had
  only the overlap's mismatch for their zero-offset charge (`doc/failures/model-pump-zero-offset.md`).
- clk_ref's edges move by 1.2 ps rms from cycle to cycle with the reference buffer's self-bias node
  (correlation 0.97), which is part of the run's cycle noise in the trace.
- The model's window (edges 385 to 599) lies where the modulator has turned from the pattern 14, 12, 12
  to 12, 13, 13, the run's (edges 25 to 239) in 14, 12, 12 throughout, so the quantization phase at the
  TDC swings ±77 ps in the model and ±155 ps in the run.
- In lock both loops' codes move alike (1.0 LSB a cycle, 0.04 LSB rms in 15-cycle means), but the run's
  K_fine·vfine wanders 34 kHz rms in 15-cycle means at tt against the model's 25. A transistor run of
  the ladder alone on its `vref`, driven by the run's own code bits, gives the run's vfine again, and the
  model's static levels give 4 kHz rms from the same codes. The cause is the reference's sag
  (`doc/failures/dac-reference-sag.md`).

Model-side reruns on the CI run's presets and steps (`jcmodel --trace` on the CI run's scenarios), with
the loop bench's block fits redone by `loop_model_params` at each corner, against the CI run's
settling traces (schematic). `agree_wander_pct` takes the settling runs' 76.6, 59.5 and 62.8 kHz.

| attempt | `agree_phase_pct` tt / slow / fast | `agree_freq_pct` | `agree_trace_pct` | model wander, kHz | `agree_wander_pct` |
|---|---|---|---|---|---|
| CI run as it stands | 22.2 / 22.7 / 22.2 | 6.4 / 15.2 / 10.6 | 5.56 / 5.68 / 5.18 | 49.5 / 24.5 / 73.9 | 136 / 175 / 56 |
| pumps' zero-offset charges fitted, the CI run's fits otherwise | 22.6 / 18.8 / 22.7 | 6.3 / 15.8 / 9.4 | 5.62 / 6.69 / 5.37 | 36.1 / 32.0 / 60.4 | 203 / 137 / 12 |
| and the DAC reference, the settling runs' pin loads in the DAC and R-C fits | 23.8 / 24.6 / 24.4 | 8.8 / 16.1 / 9.5 | 7.75 / 10.34 / 8.46 | 65.3 / 91.0 / 80.6 | 56 / 157 / 89 |
| and the table through the settling runs' own vfine, as committed | 22.7 / 24.9 / 19.1 | 7.9 / 17.4 / 10.2 | 7.93 / 10.69 / 7.01 | 156 / 70.3 / 87.2 | 396 / 54 / 122 |
| the same, stepped at the settling runs' own edge instead of 360 cycles later | 26.1 / 21.6 / 20.9 | 8.5 / 15.8 / 10.3 | 6.66 / 11.09 / 5.82 | 111 / 198 / 89.8 | 172 / 693 / 135 |
| clean-clone CI run with the 43-MOS cancel DAC and the 2 × 77 µm ladder, old DAC reference, before the model changes (fast stopped on the cancel fit) | 15.7 / 13.0 / – | 7.9 / 30.0 / – | 5.20 / 8.10 / – | | 258 / 231 / – |
| clean-clone CI run with those, the shunt regulator on vrefdac and the model changes above | 16.7 / 14.0 / 23.8 | 7.2 / 11.2 / 10.4 | 8.32 / 12.2 / 7.40 | | 23 / 59 / 117 |

The PFD's enable (`doc/failures/pump-search-no-enable.md`) moved the loop bench's fits at tt a little
(reset overlap 356.9 to 361.8 ps on the model bench, pump currents by up to 0.6 %). On that run
(`signoff sim signoff/jurachirp.toml loop --corner tt`, schematic) the settling run wanders 28.1 kHz
and the model 52.3 kHz on its presets, so `agree_wander_pct` reads 121 %. The model before the
change gives the same 52.3 kHz on the same parameter file, so the model's new pump gating is not the
cause. Moving one fitted parameter back by the shift that the enable gave it (`jcmodel --trace` on
the run's phase-step scenario, peak of the 100 ns mean over the last 1 µs):

| parameter moved back | model wander, kHz |
|---|---|
| none | 52.3 |
| all of the PFD's and pumps' fits together | 55.2 |
| `pump_up` (−2.0 µA) | 31.1 |
| `pump_dn` (+3.0 µA) | 44.2 |
| `pump_q0` (+0.40 fC) | 46.2 |
| `tdc_up` (+0.31 µA) | 57.9 |
| `tdc_dn` (−0.19 µA) | 37.3 |
| `tdc_q0` (−0.08 fC) | 40.3 |
| `pfd_reset` (−4.9 ps) | 52.3 |

The model's wander peak now swings by a factor of two between fits whose lock codes differ by
0.05 LSB (65 and 156 kHz at tt). With the reference in the model the peak depends on which codes the
requantizer visits, and the model's lock code sits 0.06 to 0.18 LSB above the run's (133.43 against
133.36 at tt, 125.08 against 124.92 at slow), because its vprop settles 0.6 to 1.8 mV lower. The
faster DAC of the settling runs' loads moves `agree_trace` at slow over its limit, so the model's
integral path is now faster than the run's. A charge balance over the word step's run (fitted pump
currents, the run's bits and vint) reads Q_fb as 17.7 to 18.0 fC at tt against the pump bench's
16.5 fC, about 8 % less TDC gain in the loop than on the bench, which has not been traced to a part
of `cp_tdc` yet.

On the model bench the pumps' zero-offset charges leave every model row met at tt and fast (relock
0.85 and 0.97 us, wander 49 and 41 kHz), and the reference's sag moves relock to 20 us and the wander
to 298, 118 and 143 kHz at tt, slow and fast (`doc/model.md`, Figures with the reference's sag).

## DAC reference: relock, lock_wander_model and logic_bench

The old regulator on vrefdac rose to 119 to 142 Ω near 10 MHz, and the model with that impedance
missed relock and lock_wander_model at every corner (`doc/failures/dac-reference-sag.md`). The
attempts below were judged first by AC runs of `bias_bm`, `vref` and the ladder at code 128, and later
at code 170, its largest current (one-off decks, not benches, largest |Z_out| from 10 kHz to 30 MHz),
then by the bias and model benches.

| attempt | run | tt | slow | fast |
|---|---|---|---|---|
| old regulator | AC run, code 128 | 135 Ω | | |
| flipped follower around the 256 µm PMOS pass, OTA on the follower's gate | AC run, code 128 | 24 Ω | 33 Ω | 32 Ω |
| the same, pass 160 µm, follower 200/0.5 µm, sink 2 µm long | AC run, code 128 | 13 Ω | 18 Ω | 13 Ω |
| and the sink cascoded from `ib` | AC run, code 128 | 9.3 Ω | 13.4 Ω | 10.9 Ω |
| shunt regulator: fixed PMOS source, NMOS shunt 40/0.13 µm under the flipped follower, 37 pF through 13 Ω | AC run, code 170 | 7.3 Ω | 10.9 Ω | 5.9 Ω |
| the same, follower at 1.5 times the current, shunt 60/0.13 µm | AC run, code 170 | 5.3 Ω | 8.6 Ω | 4.3 Ω |
| the same | model bench | fit of the reference 20.6 % rms, bench stopped | | |
| 5 Ω output resistor, 74 pF through 5.8 Ω (the tree) | bias bench | 11.5 Ω | 15.7 Ω | 10.0 Ω |
| the same | model bench, relock / lock_wander_model | 0.83 µs / 34 kHz | 0.86 µs / 29 kHz | 0.93 µs / 33 kHz |

With the pass device in the fast loop its gate is a large node, and at slow the pass sits in triode
at 0.15 V of headroom, so the loop's gain-bandwidth stayed short. The NMOS shunt has 1 V across it and
a light gate, which gave the shunt regulator about twice the bandwidth for the same current.

The loop bench at tt on the tree (`signoff sim`, schematic transistor core, 32.6 CPU minutes) reads
`lock_wander` 25.6 kHz (76.6 kHz in the last CI run), `agree_phase_pct` 17.4 %, `agree_freq_pct`
7.87 %, `agree_trace_pct` 7.43 % and `agree_wander_pct` 271 %. The last is now the model's excess: it
wanders 79.8 kHz on the settling run's presets, and about 66 kHz with the reference's residues at zero
(`jcmodel --trace` on the bench's parameters, 100 ns means of the per-cycle frequency error over the last
150 cycles). Slow and fast were not run on the loop bench.

The rising impedance of the shunt regulator is the harder shape for the model's fit of three real
poles. The fit leaves 17 to 35 % for a bare rise, for the bypass through 0.1 to 260 Ω and for 37 or 74 pF
(the bench's fit repeated on the AC runs at tt, outside the bench). The output resistor and
the heavier bypass brought it to 4.9, 8.1 and 7.3 % at tt, slow and fast in the model bench. The
logic bench passes its 35 cases on the refitted tt parameters.

## Logic bench: retry_low_4280

The logic bench on the fitted tt parameters of the tree with the stiff DAC reference fails one case,
`retry_low_4280` (`doc/failures/logic-retry-low-margin.md`).

| attempt | run | `retry_low_4280` | other cases |
|---|---|---|---|
| as built | `jclogic tests/cases/model_params_fitted_tt.txt` | 20.21 µs | all 34 pass |
| the close's edge probe after 14 codes of downward travel instead of 20 (not kept) | the same, and the slow and fast parameter files of the CI run | 19.68 µs at tt | `kfine_minus15pct` at 20.8 to 23.8 µs on the slow and fast files, `kfine_1p0_4280` 25.48 µs at tt |
| no recount after the band search's move, a step counted while more than three quarters remain (kept, below) | `jclogic tests/cases/model_params_fitted_tt.txt` | 17.83 µs | all 35 pass |

## Band search: lock_time_sweep

The row's sweep of 1610 cold starts on the model bench's parameter files of each corner
(`jcmodel PARAMS`, model, schematic fits; `doc/failures/logic-search-one-edge-recounts.md`).

| attempt | run | `lock_sweep_us` tt / slow / fast | starts over 20 µs |
|---|---|---|---|
| as built: up to two 256-cycle recounts after the move | `jcmodel` on the three files | 18.29 / 21.33 / 18.55 µs | 29 at slow |
| no recount after the move, which rounds at half a nominal step (not kept) | the same | 16.33 / 20.85 / 17.21 µs | 3 at slow, bands 11 to 14 at f0 = 4.2545 and 4.2550 GHz |
| no recount, a step counted while more than three quarters of one remain (kept) | the same | 16.21 / 17.93 / 17.21 µs | none |

## CI cost

CI aims at 150 CPU minutes and 30 minutes for `.ci/run` as a whole on 8 processors (`CI CPU minutes`,
user and system time of every process it waited for, and `CI wall minutes`), and at 90 minutes on two
(`taskset -c 0,1 bash .ci/run`, so that nproc reads 2).

| attempt | run | processors | CPU minutes | wall minutes |
|---|---|---|---|---|
| first loop: one settling run, transistor cycles, the `integ` bench | CI run | 8 | 169 | 45 |
| parallel runs, `integ` folded into three settling runs, two transistor runs of eleven cycles | CI run on a clean clone | 8 | 201 | 27 |
| two settling runs, ten and four transistor cycles, the oscillator fit in two rounds, nproc run slots for the whole machine, the `osc` bench's window halved | CI run on a clean clone, with other work on the machine; it stopped at a fault run that hung the logic bench for its 10-minute time-out | 8 | about 170 by the benches' own figures (loop bench 43, 41.7, 41.4) | 38 |
| the same tree | CI run on a clean clone, the machine otherwise idle | 8 | 150.3 (loop bench 35.8, 36.0, 35.7) | 25 |
| the same, with longer bench time-outs | CI run on a clean clone, the machine otherwise idle | 8 | 143.8 (loop bench 35.9, 32.1, 36.4) | 24 |
| the same, documents only changed | CI run on a clean clone, the machine otherwise idle | 8 | 152 | 23 |
| the `osc` bench's window 1.5 to 2.7 ns (3.6 CPU minutes at tt alone) | CI run on a clean clone, the machine otherwise idle | 8 | 154 (loop bench 39.6, 36.8, 35.3; `osc` 4.9, 4.2, 5.3) | 25 |
| the same, with the command benches' run slots two below nproc | CI run on a clean clone, the machine otherwise idle | 8 | 136 (loop bench 33.7, 35.1, 33.9; `osc` 3.6, 3.0, 3.8) | 24 |
| the same tree, documents only changed | CI run on a clean clone, the machine otherwise idle but slower: a fixed 0.3 us settling run took 111 CPU s against 86 s earlier | 8 | 170 (loop bench 43.6, 42.3, 42.8; `osc` 4.4, 3.8, 4.8) | 31 |
| the same tree | CI run on a clean clone with an empty HOME, every processor busy, on a slower day | 8 | 267 (loop bench 72, 64, 73) | 56 |
| the same tree | the same, with `taskset -c 0,1` | 2 | 204 (loop bench 52, 53, 50) | 114 |
| the same tree, again on two processors | not finished: ended after 50 minutes, with the loop benches at tt and slow half done, to free the machine; `apt-get update` had held the first 8 minutes (`doc/failures/ci-package-lists.md`) | 2 | – | – |
| one ten-cycle transistor run started off the lock point in place of the aligned and late pair (its first divider edge from a run stopped at that edge, the buffer's delay from settling-deck runs); run slots by priority, probes first and block runs last; package lists fetched only when a package is missing | CI run on a clean clone with an empty HOME | 8 | 152 (loop bench 33.4, 31.8, 39.4; `model` 5.1, 4.3, 5.1; `osc` 5.0, 4.3, 5.3) | 30 |
| the same, with short runs first, the word step's run last, and the command benches' run slots three below nproc | CI run on a clean clone with an empty HOME | 8 | 133 (loop bench 31.0, 30.0, 31.9; `model` 4.2, 3.8, 4.2; `osc` 4.3, 3.8, 4.5) | 27 |
| the same tree | the same, with `taskset -c 0,1` | 2 | 131 (loop bench 30.4, 29.8, 35.3; `model` 3.8, 2.6, 3.6; `osc` 3.3, 2.9, 4.1) | 71 |
| the same, documents only changed | CI run on a clean clone with an empty HOME | 8 | 141 | 29 |

Both runs end SIGNOFF OPEN with the same failing rows as before, every one in `signoff/pending`, and
both faults caught. The settling runs are unchanged to the printed digit, and the transistor run gives
`transistor_count` 0 and `transistor_correction` 1 at every corner (divider 180, 148 and 172 ps early
on average at tt, slow and fast; vp down 22.8, 16.5 and 23.3 mV; the oscillator down 3.3, 5.4 and
4.6 MHz; the divider 36, 45 and 92 ps later against the source). On two processors sign-off runs two
benches at a time, so the loop bench at fast starts only when those at tt and slow have ended, 31
minutes into sign-off, and runs for the 24 minutes after that.

The cancel DAC on vp and the class-AB V_cm return made the transistor core's runs dearer.

| attempt | run | processors | CPU minutes | wall minutes |
|---|---|---|---|---|
| first cancel cell (gates in every slice, latched inputs) | loop bench at tt (`signoff sim`) | 8 | 69 for the loop bench alone | 29 |
| lean cancel cell (one steering of each sum, no latches) | clean-clone CI run | 8 | 195 (loop bench 49, 49 and 51 a corner) | 40 |
| 43-MOS cell against the 112-MOS cell, a 0.15 us slice of the tt settling run, both decks side by side (first fold, machine busy) | three pairs of single runs | 1 each | 84.0, 80.0, 73.8 CPU s against 66.9, 47.9, 56.9 | – |
| the same with the final fold, machine quieter | two pairs of single runs | 1 each | 51.5, 50.2 CPU s against 38.3, 36.7 | – |
| 43-MOS cell, first fold | loop bench at tt (`signoff sim`, JC_JOBS=2) | 2 | 29.3 for the loop bench (settle/phase 9.9, settle/word 6.9, tr/cycles 7.7) | 26 |
| 43-MOS cell, final fold | the same | 2 | 26.0 for the loop bench (settle/phase 9.4, settle/word 6.8, tr/cycles 7.0) | 23 |
| 43-MOS cancel DAC and the 2 × 77 µm ladder units, old DAC reference | clean-clone CI run; it stopped at fast on the cancel fit (`doc/failures/cancel-code0-fast.md`), so the script printed no CPU figure | 8 | loop bench 25.6 and 24.8 at tt and slow | 28 |
| and the shunt regulator on vrefdac, the model's code-0 charge | clean-clone CI run; sign-off failed on two pending rows, so the script printed no CPU figure | 8 | loop bench 23.7, 23.1 and 24.7 | 21 |
| the same tree with `signoff/pending` and documents mended | clean-clone CI run with an empty HOME, SIGNOFF OPEN | 8 | 106 (loop bench 25.0, 24.3 and 27.1) | 21 |
| the same tree | the same, with `taskset -c 0,1`, SIGNOFF OPEN | 2 | 105 | 55 |
| the PFD's enable, the search bench at four crossings a corner (12 runs, 12.2 CPU minutes) and the regulator bench at 27 points a corner | clean-clone CI run with an empty HOME, SIGNOFF OPEN | 8 | 134 (loop bench 28.3, 29.1 and 30.0) | 26 |
| the same, with the model's pump stopped where vp reaches the end of its range | clean-clone CI run with an empty HOME, SIGNOFF OPEN | 8 | 129 (loop bench 28.4, 27.3 and 29.1) | 24 |
| the same tree and its documents | the same, with `taskset -c 0,1` and shared/ beside the clone (lock compared and passed), SIGNOFF OPEN | 2 | 116 | 60 |
| the model bench's lock sweep (1610 cold starts a corner) and the band search without a recount | clean-clone CI run with an empty HOME and shared/ beside the clone (lock compared and passed), SIGNOFF OPEN | 8 | 117 (loop bench 25.0, 24.1 and 25.0; `model` 3.3, 3.0 and 3.2) | 23 |
| the same, with the cold start taking its parameters from its loop | the same, with `taskset -c 0,1`, SIGNOFF OPEN | 2 | 116 | 59 |

A 0.03 us alignment run at tt takes 15 CPU seconds without a cancel DAC, 21 with the lean cell and 51
with the first one. With the 43-MOS cell the loop bench at tt takes 26 CPU minutes against 49 in the
CI run with the 112-MOS cell, and its three long runs 9.4, 6.8 and 7.0 CPU minutes against 17.5,
14.8 and 13.2. The clean-clone CI run of the final tree took 106 CPU minutes and 21 minutes on 8
processors, inside the budget.
