# The V_cm buffer's output impedance near the crossover

After the 5 MHz word step without feed-forward, the settling run's frequency error recovered a few
cycles earlier than the model's, and `agree_trace` read 11.2 % at tt (135 against 142 ps of peak
phase error). Replaying the run's own PFD edges through the model's pumps and filter showed where the
two part. Up to the step and for the first 20 cycles the replayed vprop follows the run within
0.2 mV, but the run's vprop then rises 2.3 mV higher while the pump current grows, and falls 1.4 mV
lower while it shrinks.

The cause is the V_cm buffer in `vref`. R_p returns the pump current through it, and its amplifier
corrects V_cm with a gain that falls with frequency. An AC run of the bias and reference blocks gives
its output as 38 pF ‖ 935 Ω ‖ (30 Ω + 70 µH) at tt, rising from 30 Ω at 10 kHz to a peak of 0.93 kΩ
near 3 MHz, more than a third of R_p at the loop's crossover. The peak is 1.25 kΩ near 2 MHz at slow
and 0.75 kΩ near 4.5 MHz at fast. The settling runs' V_cm, saved in a rerun, follows the pump current
through that network within 0.3 mV. The model's filter fit (`fit_rc.sp`) drives V_cm from an ideal
source, so the model has none of this, and the transistor loop has more proportional gain near the
crossover than the model.

## What was tried

These changes were run at every corner and are not applied yet, for the reason at the end.

- The buffer's network in the model: a fit of C ‖ R_f ‖ (R_s + L) to the AC run, and the model's
  proportional node with V_cm and the inductor's current as two more states, solved in closed form. On
  the recorded tt data `agree_trace` fell from 11.2 to 3.9 % and at fast from 9.4 to 2.7 %. With the
  buffer as drawn, the same model reads 2.69 dB of peaking at slow, over the specification's 2 dB,
  so the transistor loop has that peaking too.
- The buffer's follower at 320 µA instead of 40 µA, eight times wider at the same gate-source
  voltage (0.31 mA more from the supply). Its output then peaks at 158, 115 and 92 Ω at slow, tt and
  fast, and the model bench reads peaking 1.24, 1.55 and 1.11 dB, V_cm noise at 1 MHz 16.4, 22.0 and
  12.9 nV/√Hz. The loop bench then gives `agree_trace` 3.6, 4.0 and 3.6 % and `agree_freq_pct` 8.8,
  15.9 and 10.8 %, all met, and `lock_wander` 83 kHz at tt.

With the stiff buffer, `agree_phase_pct` reads 25.1 % at slow and 21.9 % at fast, where the loop as
drawn reads 19.6 and 17.3 %. At fast the worst cycle lies in the in-lock wander of the transistor run
(`doc/failures/dac-major-carry-cancel.md`). At slow the model's phase overshoots by 6 ps after the
30 ps step and settles slowly, while the transistors come back without overshoot, and the model with
or without the buffer's network gives the same 25 %. Per cycle, the integral path hardly moves in
either loop (0.04 LSB), and the model's vprop rises 5.3 mV after its first dip against 3.4 mV on
transistors. Scaling the model's pump or TDC currents by 0.8 to 1.2 leaves the row at 22 to 30 %. With the pump
at 0.8 the model follows the transistors within 1 ps for the first 40 cycles, and then it still
settles 4 ps above its own level before the step, even with the TDC currents at 0.3, while the
transistors come back to their level. That static shift after a phase step is where to look first.
Replaying the slow run's own PFD edges through the model's pumps and filter with the stiff buffer's
network gives the run's vprop within 0.4 mV, 8 % low at most, so the proportional path holds. Both
loops' TDCs give 1.5 to 3 fewer ones after the step, so the accumulators move alike, by about
0.05 LSB. The model's vfine then sits 0.3 mV low for 100 cycles, and the run's vfine moves by
0.3 mV from window to window in lock at slow, which hides whether it follows.
The buffer as drawn adds about that overshoot to the transistor loop at slow, which is why the two
agreed there.

## The return that replaced it

The buffer is now a class-AB pair of source followers under a symmetric OTA (`doc/blocks.md`,
References). On the bias bench its output stays at or below 16.8, 22.5 and 13.2 Ω from 10 kHz to
20 MHz at tt, slow and fast (row `vcm_zout`), a seventh of the 320 µA follower's peak at slow. The
model's filter fit (`fit_rc.sp`) now returns R_p through `bias_bm` and `vref` instead of an ideal
source, so what the return keeps is in the fitted R_p, C_p and C_r. On the model bench at tt R_p reads
2501.3 Ω, against 2500.6 Ω with the ideal source in `tests/cases/model_params_fitted_tt.txt`, and the
model gives 1.12 dB of peaking and a 2.50 MHz bandwidth.
The model has no network of the return's own, which at this impedance moves its proportional node by
under 1 % of R_p's voltage.

The loop bench has not been run with the new return. The 320 µA follower above moved
`agree_phase_step` over its limit at slow and fast, so the same may happen here, and the model's
proportional path at slow is still the first place to look.
