# jurachirp datasheet

jurachirp synthesizes 4.20 to 4.40 GHz from a 150 MHz reference for an FMCW radar altimeter. The loop is a
hybrid fractional-N PLL in IHP SG13G2 at 1.2 V. Its proportional path is analog and its integral path
runs through a first-order continuous-time delta-sigma TDC into a digital accumulator and an 8-bit DAC.
Every figure below names the run that made it and says whether it comes from the schematic, the model
or an extracted layout. Today all of them come from schematics. The loop model, the chirp frames and the
drawn pump block come later.

## Pins of the loop top `jc_pll`

| pin | direction | level | function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.2 V ± 5 % | every block, and the regulator's input |
| `en` | in | CMOS | enables bias, regulator, references and oscillator |
| `ref_in` | in | 0.3 V sine, AC-coupled | 150 MHz reference from a 50 Ω source |
| `tank_p`, `tank_n` | analog | 1.0 V common mode | oscillator tank, to the off-IP coil |
| `vreg` | out | 1.0 V | regulator output, to the coil's centre tap |
| `out_p`, `out_n` | out | CML | output buffer into 100 Ω differential |
| `clk_ref` | out | CMOS | buffered reference, clocks the logic |
| `clk_div` | out | CMOS | divider output, clocks the modulator |
| `bit` | out | CMOS | TDC bit, valid at the rising edge of `clk_ref` |
| `d7`…`d0` | in | CMOS | fine DAC code from the integral filter |
| `p3`…`p0` | in | CMOS | divider modulus, N = 16 + P, from the modulator |
| `band3`…`band0` | in | CMOS | capacitor bank code, higher is faster |
| `icp2`…`icp0` | in | CMOS | pump trim, I_cp = 0.5 mA × (4 + icp)/8 |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.14 to 1.26 V |
| temperature | −40 to 125 °C |
| reference | 150 MHz |
| division | N = 28.000 to 29.333, instantaneous 27 to 31 |
| coil | 1.5 nH differential, Q = 10 at 4.3 GHz, outside the IP |

## Performance

From the CI run named in the README, on schematics. The model rows (relock, lock time, chirp error,
bandwidth, peaking and jitter) are not built yet.

| row | figure | limit | tt | slow | fast | run and source |
|---|---|---|---|---|---|---|
| `band_low` | lowest band frequency, codes 16..239 | at most 4.20 GHz | 3.984 | 3.884 | 4.091 | osc bench, schematic |
| `band_high` | highest band frequency | at least 4.40 GHz | 4.640 | 4.538 | 4.737 | osc bench, schematic |
| `band_span` | worst span held by one band's fine range | at least 130 MHz | 245 | 240 | 244 | osc bench, schematic |
| `lock_typical` | frequency error over the last 1 µs | at most 100 kHz (tt) | 47.5 | – | – | loop bench, settling run: transistor core, fitted behavioural oscillator and divider; schematic |
| `lock_typical_settled` | phase drift between the last two 64-cycle windows | at most 10 ps (tt) | 1.21 | – | – | as above |
| `lock_every_corner` | frequency error over the last 1 µs | at most 100 kHz | 47.5 | 554.3 | 18.2 | as above |
| `lock_every_corner_settled` | phase drift between the last two 64-cycle windows | at most 10 ps | 1.21 | 15.67 | 0.05 | as above |
| `transistor_count` | divider periods off the modulator's P | 0 | 0 | 0 | 0 | loop bench, eleven cycles on transistors, schematic |
| `transistor_correction` | correction of a 30 ps offset has the right sign | 1 | 1 | 1 | 1 | as above, aligned and late runs |
| `power` | power from 1.2 V, output buffer included | at most 50 mW (tt) | 16.9 | – | – | as above, aligned run |
| `integral_action` | share of a 5 MHz step on the fine DAC after 1.2 µs | at least 40 % (tt) | 67 | – | – | integ bench, settling run's loop; schematic |
| `psrr` | regulator rejection at 1 MHz | at least 30 dB | 42.7 | 36.3 | 47.2 | reg bench, schematic |
| `reg_vout` | regulator output at 7 mA | 0.95 to 1.05 V | 1.014 | 0.989 | 0.979 | reg bench, schematic |
| `pump_mismatch` | worst pump up/down mismatch, 10 samples | at most 5 % | 3.12 worst | – | – | pump bench, mismatch samples at tt, schematic |
| `noise_vrefdac` | DAC reference noise at 1 MHz | at most 31 nV/√Hz | 24.8 | 28.2 | 22.5 | bias bench, .noise, schematic |
| `noise_vcm` | V_cm noise at 1 MHz | at most 69 nV/√Hz | 18.2 | 26.1 | 13.6 | bias bench, .noise, schematic |
| `noise_vvar` | varactor bias noise at 1 MHz | at most 22 nV/√Hz | 2.2 | 2.1 | 2.3 | bias bench, .noise, schematic |
| `pump_gain_ratio` | R_p times the pump reference current | 0.11 to 0.14 V | 0.124 | 0.120 | 0.121 | bias bench, schematic |

The loop draws 16.9 mW from 1.2 V at tt in the aligned transistor run. The output buffer into 100 Ω
takes 5.9 mA of that in the oscillator bench at tt.

## Plots

![Tuning curves](plots/tuning_curves.png)

![Lock transient](plots/lock_transient.png)
