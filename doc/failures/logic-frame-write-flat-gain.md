# Frame write judged against the whole fine range

Locked and chirping at 4.20 GHz in band 8 on the fitted tt curve, a write of f0 = 4.28 GHz stayed in
the band, because the codes interpolated for the new frame (135 to 196) lay within 16 to 239. The
oscillator needed codes 137 to 211, and above code 184 the fine curve flattens to 0.43 of the
calibrated K_fine. The jumps' 5 MHz of feed-forward and the quantization cancelling, both set from
the calibrated average, were then worth about half of what they were set for. In the new frame the
100 ns mean of the last two segments never stayed within 100 kHz before the next jump (17.5 and
19.0 µs after their jumps in 20 µs segments), and the ramp after the wrap was 66 kHz off in its worst
1 µs mean. The logic bench did not see it, because it judged only the new frame's first segment.

`jc_chirp` now judges a written frame against codes 88 to 180 of the interpolation, where the local
gain stays above about 0.7 of the calibrated, and asks for a new search and calibration when the frame
leaves them. The 4.28 GHz write then moves to band 11, its jumps settle within 1.61 µs, and the ramp
after the wrap stays within 8 kHz. The logic bench now judges the whole new frame and the ramp after
its wrap.
