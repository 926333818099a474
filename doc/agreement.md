# Agreement of the model with the transistors

We check the model against the loop bench's settling run by the loop's answer to two steps, a 30 ps
delay of the reference and a 5 MHz word step. After each step both the settling run and the model
write a trace with one line per reference cycle, and `meas/agree.cpp` compares the two traces cycle by
cycle. Absolute times never enter the comparison, so the two only have to start their traces at the
first reference edge at or after the same step.

## How the loop bench runs it

The settling runs use a behavioural oscillator and divider, so the model is compared with the same
oscillator and divider and with everything else from its own block fits. The loop bench runs the
model bench's block runs for the pumps, the TDC, the DAC and its reference, the R-C node and the
start-up at its corner (`loop_model_params` in `driver/modelfit.cpp`, about one CPU minute), and fills
the oscillator table with the settling runs' linear oscillator: the fitted frequency at the vfine
where it was measured, K_fine over the DAC levels of the corner's operating point, the band step and
K_prop, no pushing and the behavioural divider's 400 ps delay. The DAC and R-C runs load vfine and
vprop with the behavioural oscillator's 0.2 and 0.15 pF, as the settling runs do, instead of the
transistor varactors, which makes the DAC's poles about twice as fast (5.7 and 23.9 MHz against 3.2
and 9.9 MHz at tt, `doc/failures/model-loop-bench-loads.md`). `jcmodel --trace` then runs two scenarios from the settling runs'
own presets (band, code with its fraction, icp, m, g, the word and KNOM).

Both loops run the same `jc_logic` in manual mode with its quantization cancelling, the settling runs
through `benches/cosim/jc_logic_cosim.sv` and the model Verilated. The steps are placed at the same
reference edge, counted from the first. The phase step falls half a period before edge 89, and the
word step's WORD_HI write is sampled on edge 87, where both word traces start. The model's reference
edges fall at k T from its start and the settling run's at ref_t0 + k T, so the edge index is what
they share. The model's steps come 360 cycles later than the settling run's (edges 449 and 447).
Before the pumps' zero-offset charges were fitted the model at slow still drifted by 17 ps at 0.6 µs
from the same presets, and a drift in the 64 cycles before the step shifts the whole trace. With them
it settles within about 50 cycles, but stepping at the settling run's own edge is no better at tt and
fast (`doc/attempts.md`).

## Trace files

A trace file begins with a title line and a column line, then one row per cycle:

```
# trace word_step 5e6 no_ff | settling run at tt, schematic
# cycle t_ref_s phase_error_s freq_error_hz
0 8.017400e-07 -3.0e-13 -1.49e+05
```

The title gives the kind (`phase_step` with the reference delay in s, or `word_step` with the output
step in Hz followed by `ff` or `no_ff`) and, after the bar, the run that made the trace.

| column | unit | content |
|---|---|---|
| `cycle` | | reference cycles from the first edge at or after the step, counted from 0 |
| `t_ref_s` | s | time of that reference edge |
| `phase_error_s` | s | divider edge minus reference edge at the PFD with the modulator's known quantization phase removed, less its mean over the 64 cycles before the step |
| `freq_error_hz` | Hz | mean oscillator frequency over the divider period that ends at the cycle's divider edge, less the division in force for that period times 150 MHz |

The division in force is the word that the modulator held when it set that period's P. After a word
step the frequency error therefore reads near zero for the few cycles before the new word reaches the
divider, then near −5 MHz. `step_trace` builds a trace from the edges, counts and divisions of a run,
as `settled_phase_counts` takes them, so the settling run and the model should both use it.

A file may leave out `t_ref_s` or an error column that no row reads. `read_trace` fails on an empty
file, a title or column line it cannot parse, a row with a field missing or extra, a value that is not
a finite number, a cycle out of sequence and fewer than 150 cycles. A comparison fails when the two
traces follow different steps (kind, size or feed-forward) or when the column it reads is absent.
`step_trace` fails when two reference edges are not one period apart or when a cycle has no divider
edge, because either would shift every later cycle without showing it.

## Rows

| row | figure | limit | what is compared |
|---|---|---|---|
| `agree_phase_step` | `agree_phase_pct` | at most 20 %, the specification's | `phase_error_s` over the settling window after the 30 ps phase step, in % of the step |
| `agree_freq_step` | `agree_freq_pct` | at most 20 %, the specification's | `freq_error_hz` over the settling window after the 5 MHz word step, in % of the step |
| own | `agree_trace_pct` | at most 10 % | `phase_error_s` over the first 64 cycles after the 5 MHz word step without feed-forward, in % of the largest magnitude of the transistor trace over those cycles |

Each figure is the largest absolute difference between the two traces at any one cycle. The settling
window is the first 150 reference cycles (1 µs) after the step. It holds the whole proportional
transient, as the phase step crosses zero after about 200 ns and its overshoot peaks between 250 and
500 ns, and it is exactly the length that every trace file must have. Past 1 µs both traces sit in
the in-lock wander, which would add noise to the largest difference and nothing of the dynamics.

The locked rows scale by the step, so a model and a transistor run may change places. The own row
scales by the transistor trace's peak, so its arguments must not be swapped.

### Why the own row, and its limit

The locked rows pass a model whose TDC path is dead. Early in the phase step the proportional path does
nearly all the work, and in the frequency step the dead path costs only a slower tail, so both
differences stay near 11 to 13 % of the step. Without feed-forward the integral path has to take the
word step over from the proportional path. A working loop turns the phase error back from about 130 ps
within 40 cycles, while with the TDC path dead it holds at 130 ps. By cycle 63 the two are 25 ps apart,
20 % of the peak.

We set the limit at 10 %, half of the dead path's figure. The normal pair below differs by 0.6 %. A
model whose K_prop is 15 % high reaches 12.9 % and one with K_I doubled 17.8 %, while K_I halved
stays at 9.2 %, so the row asks for K_prop within about 10 % and fails a K_I that is too high sooner
than one too low. The dead path separates slowly because the integral path carries only part of the
step in 64 cycles. Over 150 cycles the same pair is 58 % apart.

## Recorded cases

The traces in `tests/cases/agree_phase_*.txt` and `agree_word_*.txt` come from copies of
`benches/loop_beh.sp` at tt, each run alone on one thread (20 to 28 s of CPU each). They stand in for
the settling run and the model. Every copy drops the feed-forward step (`jump_cycle=-1`) and saves
`word_new` for the division in force. A phase-step copy keeps the word, a word-step copy has
`phase_step=0`, and each applies its step after the start-up has settled. The phase step is centred 3.33
ns before reference cycle 121 (`tphase=798.362n`), and the word goes to N = 28.700 at cycle 121
(`word_cycle=121`), both about 0.8 µs after the start. The corrected phase error has held its mean
within 2 ps for 0.5 µs by then. Phase-step runs end at 1.9 µs and word-step runs at 2.05 µs.

| case | stands for | change to the copy |
|---|---|---|
| `reference` | transistors | none |
| `model` | a normal model | time step 50 ps instead of 100 ps, step three cycles later (cycle 124) |
| `dead_tdc` | model with a dead TDC path | `+freeze=1`, so the accumulator never moves |
| `half_kprop` | model with K_prop halved | `osc_kprop=95e6` in `beh_params.spice` |

`meas/tools/agree_case.cpp` turned each raw file into its trace. It counts the oscillator periods of
each divider period from the integral of `xpll.xosc.fosc`, takes the division in force from `word_new`
and the P pins, and keeps only the columns that the rows read.

```
agree_case loop_beh.raw agree_phase_reference.txt phase_step 30e-12 798.362e-9 "SOURCE"
agree_case loop_beh.raw agree_word_reference.txt word_step 5e6 no_ff cycle=121 "SOURCE"
```

Each case against `reference`, behavioural loop at tt (the meas tests print these):

| case | `agree_phase_pct` | `agree_freq_pct` | `agree_trace_pct` | fine DAC share 1.2 µs after the word step |
|---|---|---|---|---|
| `model` | 6.15 | 4.99 | 0.63 | 59 % |
| `dead_tdc` | 11.10 | 13.29 | 19.53 | 0 % |
| `half_kprop` | 35.31 | 35.39 | 70.72 | 89 % |

The last column is the change of vfine's 64-cycle mean from before the step to 1.2 µs after it,
times the behavioural K_fine of 358.4 MHz/V, in % of 5 MHz. The normal pair's worst cycles of the
locked rows lie in lock (cycles 69 and 137), where the two runs' wander differs by 1.8 ps and 250 kHz.
Further copies of the same deck, not recorded as cases, bound the limit:

| copy | `agree_phase_pct` | `agree_freq_pct` | `agree_trace_pct` |
|---|---|---|---|
| K_I doubled (`+g=3`) | 13.84 | 12.38 | 17.83 |
| K_I halved (`+g=1`) | – | 8.40 | 9.24 |
| K_prop up by 15 % (`osc_kprop=218.5e6`) | 8.51 | 8.87 | 12.89 |

The fine DAC carries 87 %, 35 % and 54 % of the step in these three copies.
