# DAC: rppd mismatch of 1 µm ladder units broke dac_dnl

The ladder was drawn with 1 µm wide rppd units of 38.6 µm (10 kΩ) and rungs of 38.95 µm. In the `dac`
bench's ten fixed-seed mismatch samples at tt, the worst DNL over codes 16 to 239 read 0.74 LSB
(sample 6, at code 128) against the row's 0.5 LSB, and the step at code 128 spread by 0.37 LSB (standard
deviation of the ten samples). Without mismatch the step is +0.064 LSB at tt.

## Cause

The step at code 128 compares the MSB leg with the rest of the ladder, so a relative error between
them comes out about 128 times larger in LSB. To find which devices set the spread, we ran copies of
the `dac` deck with the kit's mismatch left on in one group of devices and turned off (`mm_ok=0`) in all
others, over seeds 1 to 40 at tt. The table gives the standard deviation of the step at code 128 in LSB.

| mismatch on | 1 × 38.6 µm units | 2 × 77 µm units |
|---|---|---|
| every device | 0.330 | 0.149 |
| the ladder's rppd units alone | 0.302 | 0.136 |
| the ladder's switches and predrivers alone | 0.013 | 0.013 |
| `bias_bm`, `vref` (hence `vrefdac`) and the bench's loads alone | 0.004 | 0.004 |

The rppd units carry 99.8 % of the variance, the switches 0.2 % and `vrefdac` under 0.1 %. This is what
the kit's models predict. An rppd's local spread is 1.5 %·µm/√(W·L) in sheet resistance plus
0.01 µm^1.5/√L in width, which is 0.24 % and 0.16 % for a 1 × 38.6 µm unit, 0.29 % together. From the same models a
switch's on-resistance varies by about 1 to 2 % (threshold spread of 5.4 mV for the 4/0.13 µm NMOS, and a
2 nm length spread that does not scale with area), but R_on is under 1 % of a 20 kΩ leg. A change of
`vrefdac` scales every level alike, so it moves the LSB (by 0.6 % across the samples) and not the DNL.

## Fix

Every unit is now 2 µm wide and 77 µm long, the same 10 kΩ at four times the area. The kit's spread
of such a unit is 0.13 %, and the spread of the step at code 128 fell to 0.15 LSB over 40 seeds. The
number of devices is unchanged and the switches are as before, since they add almost nothing.

The rungs are 0.695 µm longer than a unit (0.35 µm before), which puts the step at code 128 without
mismatch at +0.063, −0.063 and +0.118 LSB at tt, slow and fast, against +0.064, −0.062 and +0.118 LSB
before. The corner spread is that of R_on against the rppd, as before. The larger units carry about
three times the rppd capacitance, so C1 went from 28.3 to 27.85 µm square. The model bench's fit of the
output poles reads 3.17 and 9.95 MHz at tt, as before to within 0.2 %.

In `signoff sim signoff/jurachirp.toml dac --corner tt` the worst of the ten samples is now 0.29 LSB
(sample 6), and the others read 0.05 to 0.24 LSB.

`signoff sim signoff/jurachirp.toml model --corner tt` still fits the 256 levels and the poles and runs
the model. Its rows moved more than the ladder did: bandwidth 2.50 to 2.55 MHz, peaking 1.13 to
1.25 dB, relock 0.84 to 0.97 µs, relock_reload 0.90 to 0.98 µs and lock_wander_model 26.6 to 29.6 kHz,
all within their limits. The oscillator fits also run the ladder, and they moved K_prop by 0.5 % and the
band frequencies by up to 0.1 MHz. `jcmodel` on the old parameters with only the oscillator fits of the
new run gives 2.55 MHz and 1.22 dB, so the bandwidth and peaking follow the oscillator fits. The relock
times jump by whole tens of cycles with small changes of either.

The loop bench at tt on the new ladder read `lock_wander` 100.2 kHz against 76.6 kHz on the old one,
with the same rms of the 100 ns means (39.6 and 40.2 kHz). The phase step's settling run on the new
ladder with the old run's presets wanders less than the old ladder (67 kHz peak, 29.5 kHz rms). The
ladder units therefore do not add wander, but they move the oscillator fit that sets the presets, and
the peak figure is sensitive to those (`doc/attempts.md`). That row is open again at tt.
