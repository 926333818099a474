# 100 ns mean strays near the division 29

Judged as the relock row judges the first frame, two frames written in the logic bench (model, fitted
tt parameters) failed on a single segment each. The 4.24 GHz frame in band 8 strayed to −108 kHz
10.4 µs after the jump of its last segment, at N = 29.0009, and the 4.28 GHz frame written again in
band 11 strayed to 113 kHz in segment 4, 19.4 µs after its jump, at N = 28.998. Both segments reach
4.35 GHz, where the modulator's word is within 0.002 of the integer 29. The other segments of the same
frames settled within 0.9 µs and stayed within 100 kHz. The strays are of the in-lock wander's size
(63.9 kHz peak in the model at tt), and they come or not with the frame's timing: the cold starts'
frames at 4.24 and 4.28 GHz pass the same division without one.

This is not fixed yet. The lock flag does not see these strays (`datasheet.md`, Lock flag), and the
relock figures of frames that reach 4.35 GHz carry them.
