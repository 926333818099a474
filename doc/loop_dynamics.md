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
| ripple pole | 5 kΩ with 1 pF, the varactor and wire | 27 MHz |
| DAC poles | 10 kΩ with 1.2 pF, then 20 kΩ with 0.72 pF | about 13 and 11 MHz |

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

### Frequency wander in lock

The 100 ns window is short against the modulator's pattern, and the modulator's quantization phase
reaches the oscillator through the proportional path. In lock at N = 28.667 (a pattern of three) the
100 ns mean wanders with 33 kHz rms and 80 kHz peak. At N = 28.700 (a pattern of ten) it wanders with
57 kHz rms and 135 kHz peak, of which vprop carries 56 kHz rms and vfine 8 kHz. That is why the relock
figure above is set by late crossings of the 100 kHz line rather than by the transient itself.

## Running the deck

The deck needs the co-simulated logic compiled into the folder that ngspice runs in, and a corner
header in front of it that sets `vdd`:

```
iverilog -g2012 -o jc_loop_cosim rtl/*.sv benches/cosim/jc_loop_cosim.sv
ngspice -b RUN.sp        # RUN.sp = title, corner header, then benches/loop_beh.sp
```

The presets sit twice in the deck, as `.param` lines for the analog side and as plusargs in the
d_cosim model's `sim_args` for the logic, and a driver must change both. The plusargs are `word`,
`word_next`, `code`, `band`, `icp`, `m`, `g`, `jump_cycle`, `jump_step`, `word_cycle`, `integer` and
`freeze`. Cycles count rising clk_ref edges from 1. The code step reaches the DAC pins at
`jump_cycle` + 2 and the first divider interval with the new word starts at `word_cycle` + 6.
