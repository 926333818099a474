# The DAC reference sags with the ladder's code

An R-2R ladder in voltage mode draws a current from its reference that depends on every bit, not on
the code's value. On the ladder as drawn it runs from 0 to 101 µA and jumps between neighbouring
codes, for example 58.8 µA at 127 and 25.4 µA at 128, or 57.6, 82.6, 73.7 and 81.8 µA at 132 to 135
(DC sweep of `dac_r2r` on a fixed 1.022 V, tt). vrefdac is stiff at DC, 6.5 Ω at 10 kHz, but its
regulator gives way above a few hundred kHz, and its output impedance rises to 122 Ω near 10 MHz
before the 37 pF bypass takes over (AC run of `bias_bm`, `vref` and the ladder at code 128, tt). Every
code change therefore moves vrefdac by a few mV for about 100 ns, and vfine moves by the code's share
of that.

## How it was found

The settling runs at tt and slow wander 77 and 59 kHz in lock, and the model on the same presets 49
and 24 kHz. Split by the behavioural oscillator's gains, most of the difference is in K_fine·vfine,
while the DAC codes of the two loops show the same activity (mean step of 1.0 LSB a cycle, and 0.04
LSB rms in 15-cycle means). The settling run's code sequence, replayed through the model's DAC (static
levels and two poles), gives 4 kHz rms in the 100 ns means of K_fine·vfine where the run has 33 kHz.

A short transistor run of the ladder alone on its own `vref` and bias, driven by the settling run's
own code bits (bits from the run's raw file, 1.7 µs at tt, 50 CPU seconds), gives the run's vfine
again: its 100 ns means correlate with the run's at 1.00 and differ by 0.3 kHz rms. The rest of the
core adds nothing to vfine's wander. In that run vrefdac's 100 ns means move by 0.17 mV rms and
0.71 mV peak to peak while the code's mean stays within 0.1 LSB. The requantizer keeps the code's
mean exact, but the ladder's current is not linear in the code, so its pattern leaves a slow current
that vrefdac's impedance turns into voltage.

A code step from 127 to 128 in the same setup lifts vrefdac by 3.5 mV, which decays over about 100 ns,
and vfine overshoots its new level by 0.5 mV, about 250 kHz, for as long.

## In the model

The model now carries the reference (`doc/model.md`, DAC): its impedance as three real poles fitted to
the AC run, and the ladder's current at each code from the DC sweep (`fit_dacref.sp`). On the settling
runs' code sequences the model's DAC and reference give 34.5 and 27.3 kHz rms in the 100 ns means at tt
and slow, against 34.2 and 25.7 kHz from the transistor ladder runs, at a correlation of 0.99.

With it the model bench at tt reads `relock_us` 19.9 and `lock_wander_khz` 298 (manual mode at
4.395 GHz; 32 to 74 kHz at the three f0), against 0.83 us and 24 kHz with the stiff reference. Every
chirp segment then crosses codes whose currents differ by 20 to 35 µA, and the 100 ns mean strays past
100 kHz late in most segments.

While the logic bench fails on this, the fault `search_aims_at_f0`, which must make that bench fail,
is caught for this reason too and shows nothing about the centring checks until the sag is fixed.

## Fix

Not drawn yet. A complementary ladder on the inverted bits does not help, because the two currents do
not sum to a constant (33 to 189 µA for an ideal 10k/20k pair). vrefdac has to hold near its DC
impedance up to about 30 MHz, or the fine DAC has to take a code-independent current from its
reference, as a current-steering DAC that dumps the unused current does. The model's rows show which
is enough once either is drawn.
