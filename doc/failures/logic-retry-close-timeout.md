# A frame below the searched band ended in cal_fail instead of a retry

The logic bench's new `retry_low` cases squeeze the searched band so that f0 lies 2 MHz below its
code 16. At tt all three ended in FAIL 5.1 µs after the close began. The close preload, 128 less the
distance to f0 at KNOM, sat near code 90, and below code 72 the fine curve gives only 0.3 MHz/LSB.
The code crawled down at the boosted 0.08 LSB a cycle with the TDC on its rail, was near code 30
when the 768-cycle acquisition limit ran out, and a time-out with the code inside 16..239 was taken
for a failed close. A top above 239 fared no better: the step up crawled to 239 in 3.6 µs, and the
retry then closed and calibrated the band above from the start, 22 to 25 µs in all.

A close that times out with the TDC still on its rail now tries the neighbour on the side it was
heading, and a settled code below 16, or one that leaves less than KNOM below 239, does so before
K_fine starts. An acquisition that has run 20 LSB from its preload toward 16 or 239 probes that code
with the integral path frozen, and a top found above the band carries on in the band above without a
new close. The retry starts now lock in 17.2 to 19.6 µs at the three corners.
