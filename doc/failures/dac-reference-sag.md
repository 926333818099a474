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

vrefdac is now a shunt regulator (`circuits/vref.spice`). A PMOS source from `vdd` supplies a fixed
0.64 to 0.95 mA into the regulated node, and an NMOS shunt takes whatever the ladder leaves. The
shunt's gate is driven by a flipped PMOS follower whose source is the regulated node and whose
cascoded sink sets its current at about 240 µA. The OTA of the old regulator now only moves the
follower's gate, so the fast loop closes through two transistors. The bleeder is gone. A 5 Ω rppd
between the regulated node and vrefdac gives the output a flat floor, and 74 pF through 5.8 Ω damps
the shunt loop's resonance near 100 to 250 MHz. The cell gains six MOS.

The floor is there for the model. Without it the impedance climbs from 0.1 Ω at 10 kHz at about
10 dB a decade, and three real poles leave 20.6 % rms of it at tt, so the model bench stops. The floor
is static, 0.5 mV at the ladder's largest current, and lands in the DAC's levels rather than in the
code steps.

Bias bench (`signoff sim signoff/jurachirp.toml bias`, schematic), largest |Z_out| of vrefdac from
10 kHz to 30 MHz with the bench's 10 kΩ load (row `vrefdac_zout`, at most 20 Ω):

| corner | before | after | noise at 1 MHz, before and after | `vref` current, before and after |
|---|---|---|---|---|
| tt | 119 Ω at 9.5 MHz | 11.5 Ω at 30 MHz | 23.9, 21.1 nV/√Hz | 1.91, 2.19 mA |
| slow | 142 Ω at 6.7 MHz | 15.7 Ω at 30 MHz | 26.5, 24.1 nV/√Hz | 1.68, 1.86 mA |
| fast | 104 Ω at 11.9 MHz | 10.0 Ω at 30 MHz | 22.0, 19.8 nV/√Hz | 2.13, 2.54 mA |

After the change the impedance rises towards the top of the band instead of peaking near the DAC's
poles. A code step from 0 to 170 now moves vrefdac's first 100 ns mean from its new level by 0.32, 0.47
and 0.23 mV at tt, slow and fast, against 4.8, 7.2 and 3.1 mV before, and a step from 127 to 128 by
0.02 to 0.08 mV, against 1.0 to 2.2 mV (transients of `bias_bm`, `vref` and the ladder, one-off runs,
not a bench).

Model bench (`signoff sim signoff/jurachirp.toml model --corner C`, model on parameters fitted to
schematic block runs at each corner). The reference's fit leaves 4.9, 8.1 and 7.3 % rms.

| row | tt | slow | fast | limit |
|---|---|---|---|---|
| `relock_us` | 0.83 | 0.86 | 0.93 | 2.0 |
| `lock_us` | 16.57 | 16.99 | 15.57 | 20 |
| `chirp_rms_khz` | 5.6 | 14.4 | 8.7 | 50 |
| `bw_mhz` | 2.56 | 2.46 | 2.46 | 1.5 to 3.0 |
| `peaking_db` | 1.03 | 1.82 | 1.12 | 2.0 |
| `relock_reload_us` | 0.84 | 0.84 | 1.22 | 1.0 (stretch) |
| `lock_wander_khz` | 34.4 | 28.6 | 32.7 | 80 |

The logic bench on the refitted `tests/cases/model_params_fitted_tt.txt` passes its 35 cases again.

The loop bench at tt (`signoff sim signoff/jurachirp.toml loop --corner tt`, schematic transistor core
with the fitted behavioural oscillator and divider, 32.6 CPU minutes) reads `lock_wander` 25.6 kHz,
against 76.6 kHz in the last CI run, and power 19.7 mW. The model on the same presets now wanders
79.8 kHz, more than the transistor core, so `agree_wander` reads 271 %. About 66 kHz of that remains
with the reference's residues at zero (`jcmodel --trace` on the bench's parameters), so the model's
excess does not come from the reference. The other agreement rows read 17.4 % (`agree_phase_pct`),
7.87 % (`agree_freq_pct`) and 7.43 % (`agree_trace_pct`).

The limit of `vrefdac_zout` comes from the model. On the tt parameters fitted before the change,
`jcmodel` with the old regulator's fitted impedance scaled to a peak of 13, 20 and 26 Ω reads 54, 70
and 73 kHz of wander, and 102 kHz at 33 Ω. That shape peaks near the DAC's poles and is the harder
one. On the new tt parameters the drawn shape scaled eight times reads 41 kHz.
