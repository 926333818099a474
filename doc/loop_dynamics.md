# Loop dynamics

The loop has two paths from the phase detector to the oscillator. The proportional pump drives R_p in
parallel with C_p, and that voltage reaches the proportional varactor through a ripple filter. The TDC
pump integrates onto Cint, and the comparator's bit steps the accumulator in `jc_intfilt` by ±K_I each
reference cycle. The accumulator reaches the fine varactor through the requantizer and the DAC. The
numbers below are for tt at N = 28.667, with K_fine = 1.4 MHz/LSB as the behavioural oscillator has it.

## Crossover, zero and pole

| quantity | formula | value |
|---|---|---|
| crossover f_c | K_prop·R_p·I_cp / (2πN) | 190 MHz/V · 2.5 kΩ · 0.5 mA / (2π · 28.667) = 1.32 MHz |
| TDC full scale Δφ_fs | 2π·f_ref·Q_fb / I_tdc | 160 ps, 0.151 rad |
| zero f_z | K_I·f_ref / (Δφ_fs·2πN·f_c) | 160 kHz = f_c/8.2 |
| pole f_p | 1 / (2πR_pC_p) | 3.98 MHz |
| ripple pole | 5 kΩ with 2.65 pF, the varactor and wire | 10.6 MHz |
| DAC poles | 10 kΩ with 1.2 pF, then 20 kΩ with 0.72 pF, as one ladder | 5.8 and 25 MHz |

The DAC's two sections load each other, so its poles are not the two RC products on their own. The
ladder's delay is 10 kΩ·1.92 pF + 20 kΩ·0.72 pF = 34 ns, and its poles are the roots of
1 + s·34 ns + s²·(12 ns·14.4 ns), at 5.8 and 25 MHz.

K_I is set for f_z = f_c/8. That asks for K_I = 2π·f_z·Δφ_fs·N·f_c / f_ref = 39 kHz a bit, which is
0.0279 LSB at 1.4 MHz/LSB, or 28.5 units of 2^-10 LSB. The nearest value of m·2^g is 28, so we use
m = 7, g = 2, which gives 38.3 kHz a bit. In general m·2^g is the value of 39 kHz / K_fine × 1024
rounded to a representable product (for example 40 = 5·2^3 at 1.0 MHz/LSB, 20 = 5·2^2 at 1.8 MHz/LSB).

A per-cycle reference model of the loop with these numbers (no modulator) follows the behavioural
run's phase-step response within 4.4 ps, 15 % of the step. The best fit to the run scales K_prop by
1.15 and K_I by 1.75, so the loop as simulated behaves as if f_c were near 1.5 MHz and f_z near
240 kHz. The cause is not found yet.

## Behavioural loop

`benches/loop_beh.sp` runs the RTL by d_cosim around the cells in `benches/beh/`. It starts from presets
near lock (code 128.0, band 8, icp 4, N = 28.667, vp and vint at vcm), delays the 150 MHz reference by
30 ps at 200 ns, and at reference cycle 180 (1.195 us) applies the feed-forward step of 3658 units
(5 MHz at 1.4 MHz/LSB) with the gain boost. The word goes to N = 28.700 one cycle later, so that the
code reaches the DAC pins five cycles before the first longer divider interval. The raw file holds
clk_ref, clk_div, bit, p3 to p0, vp, vint, vfine, vprop and the oscillator frequency (`xpll.xosc.fosc`,
in GHz).

A 2.4 us run at tt takes 25 to 30 s of CPU on one thread. The oscillator never sets
the time step. `benches/beh/oscdiv_check.sp` compares the divider edges with an exact phase count
while vfine swings the frequency by ±18 MHz at 2 MHz and P alternates every cycle, and the largest
error is 0.25 ps.

### Phase step

The phase error below is the PFD's edge difference with the modulator's known quantization phase
removed, relative to its mean over the 100 ns before the step. The 30 ps step makes the divider edge
early, so the error starts negative.

| time after the step | 5 ns | 20 ns | 50 ns | 100 ns | 150 ns | 200 ns | 300 ns | 400 ns | 600 ns | 990 ns |
|---|---|---|---|---|---|---|---|---|---|---|
| phase error, ps | -16.2 | -27.0 | -23.3 | -13.3 | -4.2 | 2.0 | 6.5 | 6.2 | 4.6 | 3.3 |

The error crosses zero after 190 ns and overshoots by 6.5 ps (22 %), which the integral path removes
slowly, as a zero at f_c/8 lets it.

### Frequency step

With the feed-forward step and the boost, the cleaned phase error stays within +6.5 and -8.3 ps after
the jump. Applying the word in the same cycle as the jump, four cycles of lead, gives +10.0 and -5.4 ps.
The frequency below is the mean over a sliding 100 ns window, read at the window's end, from a 3.2 us
run (target 4.305002 GHz).

| time after the jump | 0.15 us | 0.2 us | 0.3 us | 0.4 us | 0.5 us | 0.6 us | 0.8 us | 1.0 us | 1.5 us |
|---|---|---|---|---|---|---|---|---|---|
| error, kHz | -528 | -86 | 137 | 229 | -13 | -197 | 87 | -7 | -26 |

Relock by the specification's rule (100 ns window within 100 kHz from then on) is 1.60 us in the
3.2 us run. The 2.4 us run reports 1.13 us but ends too soon after it to confirm it
(`beh_relocked = 0`). Without the feed-forward step the phase error reaches 118 ps, near the TDC's
160 ps full scale, the transient is over after about 0.75 us, and relock by the same rule is 2.73 us.
With neither the step nor the boost, the mean error over the last 1 us of the 2.4 us run is 338 kHz.

## Frequency wander in lock

The relock rule waits for the 100 ns mean output frequency to stay within 100 kHz of the target, so
the loop's own wander of that mean in lock has to sit well below 100 kHz. The row `lock_wander` holds
its peak over the last 1 us of the settling run, and its limit is 80 kHz at every corner.

### Measurement

`frequency_wander` in `meas/wander.cpp` takes the divider edges, the oscillator periods counted in each
divider period and the division in force over each period. Each window runs from one divider edge to
the edge nearest 100 ns earlier, so it holds whole periods (15 at N = 28.7). Its frequency is the
periods counted over its length, and its target the mean division over the same periods times f_ref.
The function returns the largest deviation and the rms about the target over every window that lies
inside the interval, and it fails when the edges do not cover the interval.

The interval must start well after the last jump. In a 2.4 us settling run with the 5 MHz jump at
1.2 us, the last 1 us starts only 0.2 us after the jump, and at tt it reads 598 kHz peak and 179 kHz
rms. Most of that is the relock transient. The figures below come from the same run carried on to
3.4 us, over 2.4 to 3.4 us.

### Sources

The behavioural oscillator of the settling run is linear in vfine and vprop, so the 100 ns means of
K_prop·vprop and K_fine·vfine split the wander between the proportional and the integral path. The
behavioural loop then separates the sources one at a time: the modulator at an integer word (N = 29),
the integral path frozen, and the requantizer bypassed by a DAC of 1/64 LSB steps. Those runs use the
tt fit (K_fine 1.96 MHz/LSB, K_prop 197 MHz/V, m = 3, g = 3), N = 28.700, no jump, and measure from
1.4 to 2.4 us.

| behavioural run, tt | peak, kHz | rms, kHz | proportional path rms | integral path rms |
|---|---|---|---|---|
| N = 28.7, as designed | 164 | 61 | 58 | 13 |
| integral path frozen | 160 | 55 | 55 | 10 |
| requantizer bypassed | 164 | 59 | 59 | 9 |
| frozen and bypassed, modulator alone | 148 | 54 | 55 | 0 |
| integer word, TDC and requantizer | 34 | 16 | 27 | 25 |
| integer word, frozen code at x.537 | 13 | 8 | 2 | 7 |
| integer word, frozen code at x.020 | 92 | 56 | 18 | 46 |

The modulator's quantization through the proportional path dominates. Its phase at the PFD is
(1 − z⁻¹)·e, up to one oscillator period, and the pump turns it into frequency at 2π·f_c = 8.2 MHz a
period. A linear estimate puts 67 kHz rms in the 100 ns mean, and the behavioural loop shows 55. The TDC
adds about 15 kHz rms. The requantizer is small while its input moves, but a frozen fraction near an
integer gives a sparse pattern with a tone at the fraction times f_ref (3 MHz for 0.02), which passes
both the DAC filter and the window.

On transistors the settling run first showed a third source. Each burst of requantizer codes changed
the ladder's current from vrefdac by about 13 to 15 uA a code, and the regulator's output, nearly a bare
37 pF at a few MHz, dipped 4 mV and rang for 200 ns. That moved vfine by up to three times what the
codes themselves did: the integral path carried 373 kHz peak and 119 kHz rms of the 280 kHz peak. With
the bleeder now on vrefdac it carries 25 kHz peak.

| settling run, tt, 2.4 to 3.4 us | peak, kHz | rms, kHz | K_prop·vprop rms | K_fine·vfine rms |
|---|---|---|---|---|
| first vrefdac regulator | 280 | 117 | 73 | 119 |
| vrefdac with bleeder | 186 | 84 | 84 | 10 |
| vrefdac with bleeder, quantization cancelled in the integral path | 148 | 55 | 74 | 66 |

With the quantization cancelled in the integral path, the design before the cancel DAC (below), the
other corners read as follows, over the same interval and from the same kind of run, with the
oscillator and divider fitted at each corner.

| settling run, integral-path cancelling, 2.4 to 3.4 us | code in lock | peak, kHz | rms, kHz |
|---|---|---|---|
| tt | 126.2 | 148 | 55 |
| slow | 130.6 | 65 | 31 |
| fast | 135.6 | 106 | 38 |

### Quantization cancelling

We cancel the modulator's known quantization where it arises, on vp. At every reference edge the
divider is early or late by the modulator's quantization phase e (−1 < e ≤ 1 oscillator period),
so the proportional pump puts the known error charge I_cp·e·T_vco on vp. `jc_mash11` gives e as
c2 − first/2^16 on the falling clk_div edge, in 2^-8 periods. `jc_cancel` takes it on the next clk_ref
edge, the one whose pump pulse carries it, and rounds it to 1/32 of a period with first-order error
feedback. `cp_cancel`, a signed current DAC mirrored from the pump reference through the same icp
trim, then puts n units on vp while clk_ref is low, the half period after the pump pulse. One unit is
I_cp/(16·28.667) for T/2, the pump's charge for 1/32 of a period at N = 28.667, so the two charges
cancel within the mirror's accuracy and the 2.3 % that N moves over the band. The cancel charge passes
exactly the error's own path (R_p, C_p and the ripple pole), and it comes 3.3 to 6.7 ns after it
against the 40 ns of R_pC_p, so what is left is a short doublet that the 100 ns mean does not see.

`cp_cancel` is kept to 43 MOS. The transistor settling runs spend about two thirds of their time
evaluating the PSP model, so an idle MOS costs as much as a switching one, and the cell before, with
112 MOS for cascoded sources and sinks, steering pairs, bit inverters and window logic, made a
0.15 µs slice of the settling run at tt take 71 s against 42 s without it. The cell now has one array of
NMOS sink units with one switch a bit, turns their current around in a cascoded PMOS fold for the
source sign, and takes its window straight from clk_ref through transmission gates
(`doc/blocks.md`). On the cancel bench its full code matches the pump's charge within 3.1, 4.0 and
4.3 % at tt, slow and fast. The loop bench at tt then takes 26 CPU minutes instead of 49, but reads
`lock_wander` 85.3 kHz, over the 80 kHz limit, against 76.6 kHz with the cell before
(`doc/attempts.md`).

The plain rounding that we tried first left a residue that drifts for microseconds while a ramp's
fraction passes near a simple ratio (`doc/failures/cancel-rounding-drift.md`). With error feedback the
residue's sum over any window stays within one unit, 3.6 fC, which is at most 0.09 mV on vp over
100 ns and 17 kHz through K_prop.

#### Why not in the integral path

The cancelling first went through the integral path. `jc_intfilt` subtracted 0.82 of 2π·f_c/K_fine
times e from the accumulator before the requantizer, so that the fine DAC countered the pump's error
in frequency. In the behavioural loop that took the wander from 164 to 56 kHz peak, because the DAC
filter (5.8 and 25 MHz) is close to the proportional path's shape below a few MHz. On transistors it
made the wander worse at every corner. The code then moves by up to ±3.7 LSB a cycle, and the ladder's
steps at its carries, its switching and its filter turn that activity into frequency. The settling
runs of the CI tt, slow and fast loop benches before the change, rerun with the cancelling gain held
at zero and nothing else changed, give (peak of the 100 ns mean over the last 1 us, split by the
behavioural oscillator's K_fine·vfine and K_prop·vprop):

| settling run, phase step, last 1 us | tt | slow | fast |
|---|---|---|---|
| integral-path cancelling, `lock_wander_khz` | 102 | 150 | 270 |
| no cancelling, peak from K_fine·vfine + K_prop·vprop | 81 | 79 | 79 |
| code in lock, no cancelling | 133 to 136 | 124 to 127 | 129 to 132 |

No cancelling at all is not enough either. It sits at the 80 kHz limit on transistors in manual mode,
and the model after a cold start, with the calibrated gains, wanders 134 to 214 kHz and never relocks
within 100 kHz during the frames. The ladder cannot be trimmed out of the problem: its step at the
major carry is −0.11 LSB at slow and +0.10 LSB at fast as drawn, and the `dac` bench's ten mismatch
samples at tt spread it by 0.17 LSB rms. With the cancelling on vp the integral DAC only follows the
TDC and the requantizer, about ±1.5 codes in lock, and the model at tt reads 29 kHz of wander.

Ripple poles near 5 to 7 MHz in `prop_rc` were weighed and left out. With 5 kΩ and 5 pF the linear
estimate takes the modulator's share from 67 to 53 kHz rms, but the phase margin falls from 60° to
48° and the peaking rises to 1.8 dB, close to the 2 dB limit before any corner spread. They also move
the proportional path's shape away from the DAC filter's, so the cancelled residue grows from 15 to
41 kHz rms.

## Requantizer and ripple pole

The requantizer is a second-order error-feedback loop. Each cycle it forms v = c + 2·r1 − r2 from the
cancelled code c and its last two residues (10 fraction bits each), sends floor(v) to the DAC and keeps
the fraction of v as the new r1. The DAC code is then c less the second difference of the residues, so
its error is shaped by (1 − z⁻¹)² and its mean is exactly c. From a preload the codes less c sum to
less than one LSB at every cycle. The code sits from one below to two above the integer part of c, and
it clips at 0 and 255 instead of wrapping while the residues keep the fraction. The mean is therefore
exact from code 1 to 254 and within one LSB in the guard codes. A preload clears the residues, so an
integer preload reaches the DAC exactly.

It replaces a first-order requantizer (floor of c + r, keeping the fraction). With the code frozen near
an integer, that one moved the DAC in single-cycle pulses, one every 1/fraction cycles, which is a tone
at the fraction times f_ref (3 MHz at 0.02) that passes both the DAC filter and the 100 ns window. The
behavioural runs with frozen codes in the table above were made with it. `jc_intfilt_tb` passes a
frozen code through one pole of 8 cycles, like the ladder's 3.2 MHz pole, and a 15-cycle mean. The
first-order requantizer strays 0.038 LSB there at fraction 0.02 and 0.057 LSB one unit from an integer,
and the second-order one at most 0.009 LSB, about 17 kHz at 1.9 MHz/LSB. The price is a busier DAC,
with steps of up to 3 LSB from one cycle to the next, all of it far above the loop's bandwidth.

The ripple capacitor C_r is 2.65 pF, which with 5 kΩ and the varactor puts the ripple pole at 10.6 MHz
at tt. The block fits read 3.00 pF at tt, 3.28 pF with 5.6 kΩ at slow (8.7 MHz) and 2.74 pF with
4.46 kΩ at fast (13.0 MHz). With the first 1 pF the pole sat at 24 MHz, so the modulator's quantization
reached vprop almost unfiltered below the window's first null at 10 MHz. The 100 ns mean then strayed
past 100 kHz late in some chirp segments, and those strays set the relock rows. The lower limit comes
from the peaking at slow, where the resistor and capacitor corners put the pole lowest. The model gives
1.63 dB there with 2.65 pF, 1.73 dB with 0.2 pF more, and 1.99 dB with 1 pF more, against the 2 dB
limit. A pole near 5 to 7 MHz costs too much phase margin (above).

With both changes `jcmodel` gives the rows below on the model bench's parameters (model, fitted to
schematic block runs at each corner, with the sequencer's word-offset pump trim and the preloaded step
back of the K_fine calibration).

| row | tt | slow | fast | limit |
|---|---|---|---|---|
| `relock_us` | 0.92 | 0.98 | 1.12 | 2.0 |
| `relock_reload_us` | 0.99 | 0.96 | 1.97 | 1.0 (stretch) |
| `lock_wander_khz` | 45 | 27 | 57 | 80 |
| `bw_mhz` | 2.11 | 2.18 | 1.92 | 1.5 to 3.0 |
| `peaking_db` | 1.29 | 1.66 | 1.12 | 2.0 |
| `chirp_rms_khz` | 4.1 | 16.6 | 9.8 | 50 |
| `lock_us` | 16.75 | 18.19 | 17.33 | 20 |

The ripple capacitor does most of it. Each change alone, and the runs behind these figures, are listed
in `doc/attempts.md`.

## Running the deck

The deck needs the co-simulated logic compiled into the folder that ngspice runs in, and a corner
header in front of it that sets `vdd`:

```
iverilog -g2012 -s jc_logic_cosim -o jc_logic_cosim rtl/*.sv benches/cosim/jc_logic_cosim.sv
ngspice -b RUN.sp        # RUN.sp = title, corner header, then benches/loop_beh.sp
```

The presets sit twice in the deck, as `.param` lines for the analog side and as plusargs in the
d_cosim model's `sim_args` for the logic, and a driver must change both. The plusargs are `word`,
`word_next`, `code`, `band`, `icp`, `m`, `g`, `jump_cycle`, `jump_step`, `word_cycle` and `knom`; the
behavioural loop has no cancel DAC, so the logic's cancel code goes to no pin. Cycles count rising clk_ref edges from 1. The code step reaches the DAC pins at
`jump_cycle` + 2 and the first divider interval with the new word starts at `word_cycle` + 6.
