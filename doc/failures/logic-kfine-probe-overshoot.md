# Edge probe set off by the K_fine step's own overshoot

With the fine curve at 0.80 of the fitted tt one and KNOM at its reset, the start at 4.28 GHz locked
after 20.85 µs. The step up's preload missed its target by 15 LSB. The doubled slew reached the
target after about 100 cycles, but the TDC stays on its rail for some 48 cycles after the frequency
has crossed, and the code ran on to 20 LSB from the preload. The edge probe then took the target for
one beyond code 239, held 239 for 112 cycles, found the target inside the band and resumed halfway,
37 LSB above it. KFINE took about 1090 cycles against 600, and the search at 4.28 GHz already takes
a recount.

This is not fixed. A probe travel of 27 or 28 LSB for the step, which covers the overshoot at the
gain that KNOM gives, kept the starts from 0.80 to 1.25 of the fitted curve within 20 µs at tt. It
delays a real high retry's probe by the same travel, 0.34 µs at tt, and with 27 LSB the slow file's
high retry at 4.28 GHz took 20.10 µs. Probing only beyond the knees (codes 72 and 184) took the tt
file's low retry at 4.28 GHz to 20.44 µs. Resuming from the code the probe left, less the overshoot,
sent the 1.0 MHz/LSB and −50 % starts into FAIL. The K_fine range that the starts must hold is 0.85
to 1.15 of the fitted curve (`doc/sequencer.md`), where the probe does not act.
