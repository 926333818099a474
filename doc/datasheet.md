# jurachirp datasheet

jurachirp synthesizes 4.20 to 4.40 GHz from a 150 MHz reference for an FMCW radar altimeter. The loop is a
hybrid fractional-N PLL in IHP SG13G2 at 1.2 V. Its proportional path is analog and its integral path
runs through a first-order continuous-time delta-sigma TDC into a digital accumulator and an 8-bit DAC.
Every figure below names the run that made it and says whether it comes from the schematic, the model
or an extracted layout. The model's figures come from the event-driven loop model with its parameters
fitted to schematic block runs at each corner. The drawn pump block and the jitter estimate come later.

## Pins of the loop top `jc_pll`

| pin | direction | level | function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.2 V ± 5 % | every block, and the regulator's input |
| `en` | in | CMOS | enables bias, regulator, references and oscillator |
| `en_pump` | in | CMOS | enables the PFD; low holds it in reset, so both pumps stay off and R_p holds `vp` at V_cm (band search) |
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

The figures below hold at the tt, slow and fast corners at each corner's own supply and temperature.
At the crossings listed in `signoff/pending` the regulator leaves regulation and the loop fails: at
ff, 125 °C and 1.26 V it gives about 0.67 V and the CML divider cell stops, and at ss, −40 °C and
1.14 V it is in dropout and rejects no supply ripple at 1 MHz.

## Performance

From the CI run named in the README. Jitter and the logic's flow are not built yet.

| row | figure | limit | tt | slow | fast | run and source |
|---|---|---|---|---|---|---|
| `band_low` | lowest band frequency, codes 16..239 | at most 4.20 GHz | 3.98 | 3.88 | 4.09 | osc bench, schematic |
| `band_high` | highest band frequency | at least 4.40 GHz | 4.64 | 4.54 | 4.73 | osc bench, schematic |
| `band_span` | worst span held by one band's fine range | at least 130 MHz | 245 | 241 | 243 | osc bench, schematic |
| `relock` | relock after a 5 MHz jump, no stored code, worst segment | at most 2.0 µs | 0.853 | 0.886 | 1.58 | model bench, model fitted to schematic block runs |
| `lock_time` | enable to lock, worst of f0 = 4.20, 4.24, 4.28 GHz | at most 20 µs | 15.4 | 17 | 15.9 | as above |
| `lock_time_sweep` | the same, worst of 1610 starts: f0 = 4.20 to 4.28 GHz in 0.5 MHz steps, ten phases of clk_div at the band search | at most 20 µs | 16.2 | 17.9 | 17.2 | as above |
| `chirp_error` | rms error of 1 µs means over the ramps | at most 50 kHz | 5.53 | 14.5 | 11.6 | as above |
| `bandwidth` | −3 dB bandwidth nearest either limit | 1.5 to 3.0 MHz | 2.5 | 2.17 | 1.91 | as above |
| `peaking` | largest peaking | at most 2.0 dB | 1.08 | 1.63 | 1.15 | as above |
| `relock_reload` | relock with reloaded codes (stretch) | at most 1.0 µs | 0.9 | 0.947 | 1.23 | as above |
| `lock_wander_model` | peak of the 100 ns mean in lock | at most 80 kHz | 44.8 | 43.2 | 40.6 | as above |
| `lock_typical` | frequency error over the last 1 µs | at most 100 kHz (tt) | 0.674 | – | – | loop bench, settling run with the phase step: transistor core, fitted behavioural oscillator and divider; schematic |
| `lock_typical_settled` | phase drift between the last two 64-cycle windows | at most 10 ps (tt) | 0.234 | – | – | as above |
| `lock_every_corner` | frequency error over the last 1 µs | at most 100 kHz | 0.674 | 15.9 | 2.44 | as above |
| `lock_every_corner_settled` | phase drift between the last two 64-cycle windows | at most 10 ps | 0.234 | 0.554 | 0.15 | as above |
| `lock_wander` | peak of the 100 ns mean over the phase step run's last 1 µs | at most 80 kHz | 28.1 | 53 | 31.4 | as above |
| `integral_action` | share of a 5 MHz step without feed-forward on the fine DAC after 1.2 µs | at least 40 % | 60.5 | 70.1 | 66.6 | loop bench, settling run with the word step |
| `agree_phase_step` | model against the settling run after the 30 ps phase step, worst cycle | at most 20 % | 17.2 | 17.1 | 23.5 | loop bench, model on the loop bench's fits against the settling run |
| `agree_freq_step` | the same for the frequency error after the 5 MHz word step | at most 20 % | 10.1 | 12.3 | 11 | as above |
| `agree_trace` | phase error over 64 cycles after the word step, in % of its peak | at most 10 % | 8.47 | 12.6 | 7.81 | as above |
| `agree_wander` | model's in-lock wander against the settling run's, in % of the allowance | at most 100 % | 121 | 104 | 175 | loop bench, model on the loop bench's fits against the settling run |
| `logic_replay` | co-simulated runs whose pins differ from the RTL replay | 0 | 0 | 0 | 0 | loop bench, every co-simulated run |
| `transistor_count` | divider periods off the modulator's P | 0 | 0 | 0 | 0 | loop bench, ten cycles on transistors, schematic |
| `transistor_correction` | the loop's correction of the divider's 150 to 180 ps mean offset has the right sign | 1 | 1 | 1 | 1 | as above |
| `power` | power from 1.2 V, output buffer included | at most 50 mW (tt) | 19.8 | – | – | as above |
| `psrr` | regulator rejection at 1 MHz, worst over −40, 27 and 125 °C and 1.14, 1.2 and 1.26 V | at least 30 dB | 18 | 0.0349 | 38.8 | reg bench, schematic |
| `reg_vout` | regulator output at 7 mA, least to greatest over the same | 0.95 to 1.05 V | 0.839 to 1.1 | 0.989 to 1.23 | 0.663 to 0.979 | reg bench, schematic |
| `pump_mismatch` | worst pump up/down mismatch, 10 samples | at most 5 % | 3.12 worst | – | – | pump bench, mismatch samples at tt, schematic |
| `dac_dnl` | worst fine-DAC DNL over codes 16..239, 10 samples | at most 0.5 LSB | 0.426 worst | – | – | dac bench, mismatch samples at tt, schematic |
| `noise_vrefdac` | DAC reference noise at 1 MHz | at most 31 nV/√Hz | 21.1 | 24.1 | 19.8 | bias bench, .noise, schematic |
| `noise_vcm` | V_cm noise at 1 MHz | at most 69 nV/√Hz | 19.6 | 23.8 | 15.9 | bias bench, .noise, schematic |
| `noise_vvar` | varactor bias noise at 1 MHz | at most 22 nV/√Hz | 2.12 | 2.09 | 2.23 | bias bench, .noise, schematic |
| `pump_gain_ratio` | R_p times the pump reference current | 0.11 to 0.14 V | 0.124 | 0.12 | 0.121 | bias bench, schematic |
| `vcm_zout` | largest \|Z_out\| of R_p's return, 10 kHz to 20 MHz | at most 50 Ω | 16.8 | 22.5 | 13.2 | bias bench, AC, schematic |
| `vrefdac_zout` | largest \|Z_out\| of the DAC reference, 10 kHz to 30 MHz | at most 20 Ω | 11.5 | 15.7 | 10 | bias bench, AC, schematic |
| `search_vp_hold` | largest \|vp − V_cm\| during the band search, clk_div at 152 and 146 MHz, over −40 and 125 °C and 1.14 and 1.26 V | at most 5 mV | 1.56 | 1.43 | 2.43 | search bench, schematic |
| `cancel_match` | cancel DAC's full code against the pump's charge for a period | at most 5 % | 3.08 | 4.02 | 4.31 | cancel bench, schematic |
| `logic_bench` | failed checks of the logic bench | 0 (tt) | 0 | – | – | logic bench, Verilated jc_logic around the model |
| `logic_cases` | cases run | at least 8 (tt) | 35 | – | – | as above |
| `logic_reset` | unknown outputs after reset | 0 (tt) | 0 | – | – | Icarus reset test |

The loop draws 19.3 mW from 1.2 V at tt in the ten-cycle transistor run, of which the V_cm return's
follower pair takes about 1.7 mW. The output buffer into 100 Ω
takes 5.9 mA of that in the oscillator bench at tt.

## Lock flag

The `locked` pin (and STATUS.locked) comes from the lock detector, which watches the integral path
rather than the output frequency. It averages the accumulator code over windows of 64 reference
cycles (0.43 µs) while a cold start waits for lock, and of 128 cycles (0.85 µs) otherwise. A window is
steady when its mean moved by less than 50 kHz of output frequency, at the calibrated K_fine, from the
window before, once the commanded ramp is taken off. It is saturated when fewer than 1/8 or more than
7/8 of its TDC bits are ones.

A frequency error that the proportional path holds through a window tips the TDC's bits, and the
accumulator then moves by 39 kHz of output frequency for each net bit (the integral gain that GAIN
sets from the measured K_fine). The TDC's full scale stands for 5.6 MHz on the proportional path
(TRIMREF's 46 ones for 4 MHz, which the pump trim holds). An error held through a whole window
therefore moves the window mean by about 0.45 of itself on 64-cycle windows and 0.9 of itself on
128-cycle windows. In frequency terms the flag promises this:

| when | criterion | in frequency terms |
|---|---|---|
| rise after a cold start | three steady 64-cycle windows in a row, none saturated | no error above about 110 kHz held through any of the last three 0.43 µs windows |
| rise after a re-close or a frame write | three steady 128-cycle windows in a row, none saturated | no error above about 55 kHz held through any of the last three 0.85 µs windows |
| while raised | falls only on a loss of lock: two saturated 128-cycle windows in a row, or a window mean outside codes 16 to 239 | falls when about 4 MHz, not yet taken up by the integral path, is held for 1.7 µs (a 20 MHz step is flagged 2.3 µs after it) |

The flag does not see what the proportional path carries and takes back within a window, because
that moves the accumulator by a few kHz only. The 100 ns mean can be well past 100 kHz while the flag
is raised: the in-lock wander left after the quantization cancelling (`lock_wander_model`, 27 to
43 kHz, and `lock_wander`, up to 77 kHz in the loop bench at tt),
the relock after each 5 MHz jump of a frame, during which the flag stays raised, and short
disturbances on vp. The flag therefore does not promise the relock window, and `lock_time` is the
later of the flag and the last 100 ns mean more than 100 kHz off. Counting the TDC's bits per window
would not do better: one bit in a 64-cycle window stands for about 170 kHz on the proportional path.

The logic bench's case `flag_short_excursion` (model, fitted tt parameters) shows both sides. Locked
at 4.24 GHz, current doublets into vp (±0.8 µA for 100 ns each, every 0.5 µs) moved the 100 ns mean
by up to 342 kHz and the accumulator's 128-cycle means by 14 kHz, and the flag stayed raised. A
current of 0.32 µA held for 4 µs, about 150 kHz on the proportional path until the integral path had
taken it over, moved the means by up to 69 kHz a window. The detector reported unsteady windows in
LOCKDET, and the flag, already raised, stayed raised.

## Registers

The logic's register map, with reset values and status fields, is in [registers.md](registers.md), and
the start-up sequence with its cold-start budget is in [sequencer.md](sequencer.md).

## Plots

![Tuning curves](plots/tuning_curves.png)

![Lock transient](plots/lock_transient.png)

The lock transient is the loop bench's settling run with the 30 ps reference step at tt (`make loop`,
`signoff sim signoff/jurachirp.toml loop --corner tt`), transistor core with a fitted behavioural
oscillator and divider, schematic. The phase trace is referred to the raw PFD offset over its last two
64-cycle windows.
