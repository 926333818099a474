# High retry's step back ran onto the flat part of the band above

On the regenerated tt parameters the logic bench's `retry_high_4280` locked after 20.06 µs. Its
search already takes a recount, and its K_fine calibration took 1107 cycles where the other high
retries took about 900. The whole difference was in the step back to f0 in the band above (548
cycles against 312 at 4.20 GHz). The search picks band 11, the squeezed band cannot reach the top,
and the calibration moves to band 12, where f0 lies at code 73.4 on the lower knee of the fine
curve (0.8 MHz/LSB against KNOM's 1.95). The step back was preloaded with the close's code less a
nominal band step of codes, 91.9 − 12.8 = 79.2, because a band step takes 18.5 codes there and not
13. Its 48-cycle hold ended with the TDC still on its rail from the word step. At the 48th equal bit
the gain was doubled for a long slew, and the code ran on to 68.6, onto the flat part below code 72
(0.6 MHz/LSB). From there the loop crawled back at the integral gain set for the average slope.
The calibration windows must agree within 0.1 LSB (200 kHz at the average gain, about 80 kHz at
code 73), and they agreed only in the sixth window.

A predicted step back now runs without the doubled gain and without the step back at the first
reversal. Both stand for a long slew after a large preload miss, and neither fits a hold that ends
on the rail. Its preload also allows for the knee. A predicted f0 code below 88 moves down by half
its distance to 88 once more, here from 79.2 to 74.8. The step up in the band above keeps the plain
prediction, because the knee lengthens its 115 MHz span by about as much, and it still lands within
0.4 LSB. The step back now takes 294 cycles, KFINE 854, and the start locks after 18.38 µs. The
high retries on the slow file moved from 18.71, 18.49 and 19.03 µs to 18.03, 17.92 and 18.47 µs.
On the fast file the plain prediction at 4.24 GHz was already within 0.3 LSB, the correction puts
it 3 LSB low, and that start takes 17.51 µs instead of 17.08. The fast file's start at 4.28 GHz
moved from 18.63 to 18.15 µs.

Dropping only the doubled gain gave 19.29 µs at tt. Holding the freeze of that step back until the
TDC left its rail, as for a settled preload, kept it on the rail up to the hold's limit and gave
19.59 µs. Moving the band up about 13 cycles after the code, when the DAC filter has followed it,
cut the phase kick of the move from 2.3 ns to 0.4 ns. The lock times then moved by up to 0.6 µs
either way with the delay and the file, so that change was left out.
