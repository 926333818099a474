# Wrap reload off on the flat part of the fine curve

On 0.6 of the fitted tt curve, a frame written at 4.28 GHz is searched into band 11 with its start on
the flat lower part of the curve, where the local gain is a quarter of the calibrated average. At
the end of each segment the frame generator stores the code less the ramp's 10 MHz at the calibrated
K_fine, so the code stored for segment 0 was 65 where the oscillator needed 41 at the frame's start.
The wrap slews to it without the boost, and the ramp after the wrap took 5 µs to come within
100 kHz. Its first 1 µs mean that the logic bench judges, 2 µs after the slew, missed by 129 kHz.

This is not fixed. A store extrapolated from the codes at the middle and at the end of each segment
took the miss to 65 kHz. It changed the second frame of every cold start as well, and the model's
`relock_reload` moved from 0.99 to 0.85 µs at tt and from 1.19 to 1.44 µs at fast. Extrapolated from
the means of two 512-cycle windows instead, it read 1.33 µs at tt and 1.19 µs at fast. A single stray
of the 100 ns mean decides that figure rather than the reload (`logic-frame-integer-wander.md`). The
0.6 curve lies beyond the K_fine range of the corners and the layout, and frames written within that
range stay within the usable fine range. The bench reports the figure of `frame_write_80mhz_refit`
without judging it.
