# Frame write refit missed at the upper knee

A write of F0 decides whether the band still holds the new frame from a code interpolated in a
straight line between the two calibration points. In the logic bench, with the fitted tt fine curve
scaled by 0.7 to 0.8, the band of the 4.20 GHz frame would need codes 249 to 274 at the top of the
4.28 GHz frame. The line put the top below 239, because the curve flattens above code 184, and no
search ran. The new frame then ran with the top of its ramp at the rail. The check in `jc_chirp`
needs a margin for the curve's flattening at both ends, which at a scale of 0.7 would have to be
35 codes, or a third calibration point. Neither is in place yet. The bench's refit case scales the
curve by 0.6, where the line also puts the top past 239.
