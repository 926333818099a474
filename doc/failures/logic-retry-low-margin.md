# Low band retry at 4.28 GHz without margin

The logic bench's `retry_low_4280` squeezes the searched band so that f0 = 4.28 GHz falls below its
code 16, and the start must move to the band below and lock within 20 µs. On the fitted tt
parameters of the tree with the stiff DAC reference, the 43-MOS cancel DAC and the 2 × 77 µm ladder
units it locked after 20.21 µs, and with the PFD's enable after 20.33 µs, so the logic bench reports
one failure. On the parameter files before those changes the same case read 19.51 µs (112-MOS cancel
DAC) and 19.98 µs (the stiff reference alone), so it has stood within 0.5 µs of its limit on every
file. The cycle counts below are those of the 20.21 µs file.

| phase | cycles, `retry_low_4280` | cycles, `cold_start_4280` |
|---|---|---|
| SEARCH (with a recount) | 804 | 804 |
| CLOSE | 627 | 143 |
| KFINE | 644 | 506 |
| TRIM, GAIN, LOCKWAIT | 456 | 457 |

The case spends its extra time in the two closes: the first acquires in the squeezed band until 32
quiet cycles show a settled code below 16, and the second closes again one band below, from a
preload one nominal band step over. Setting the cancel DAC's code-0 charge to zero in the parameter
file leaves the figure at 20.21 µs, so the new model parameter is not the cause.

Cycle by cycle (a debug build of the bench), the close in the squeezed band loads code 110 and
slews down for 301 cycles until it has run 20 codes from the preload with 48 equal TDC bits, which
starts the edge probe. The probe holds code 16 for 114 cycles, finds f0 beyond it, and the close in
the band below loads code 122 and settles at 120 after 210 cycles.

A first attempt let the close start its probe after 14 codes downward instead of 20. On the tt file
every case passed and `retry_low_4280` read 19.68 µs, but `kfine_1p0_4280` rose from 22.50 to
25.48 µs (a probe that finds nothing), and on the slow and fast files the three `kfine_minus15pct`
cases rose to 20.8 to 23.8 µs, over their 20 µs. It was not kept.

The close was not changed. The case gained its margin in the search instead: without the recount
after the band's move (`logic-search-one-edge-recounts.md`) its search takes 540 cycles, and it locks
after 17.83 µs on the fitted tt file.
