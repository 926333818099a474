# Closing hunted by 6 MHz and ended in cal_fail

Around the loop model at tt, the cold start at f0 = 4.20 GHz found band 7, whose codes 76 to 158 hold
the frame, and then timed out in CLOSE. The code swung between 65 and 87 and the frequency by ±6 MHz,
with vint running from rail to rail. The close doubled the integral gain on top of the fourfold boost
whenever the TDC ran 16 equal bits. The pumps start at an arbitrary divider phase, so the proportional
path rails and the TDC integrator sits on its rail for 0.3 to 0.5 µs; at eight times the tracking gain
the integral path wound up over that time and overshot by about 11 codes every half period. The
behavioural testbench has a single DAC pole and a TDC state clamped at four times its full scale,
and it never showed this.

CLOSE now runs at the fourfold boost alone. The extra doubling is kept for the two KFINE steps, where
the loop starts locked, and there only for the first run of equal bits. The close takes 198 to 228
cycles at the three f0.
