# Quantization phase went infinite at a cold start

The model sums the modulator's quantization phase over divider periods as (count − N)/(N f_ref).
At a cold start the first clk_div edges come before the word handshake has brought the sequencer's
word across, so the modulator's word is still 0 and N is 0. The sum became infinite, and every later
phase error with the quantization removed was infinite too. Nothing read that field in a cold run
until the modulation sweep moved into the calibrated loop, where each response came out as NaN.

Periods with N = 0 now add nothing to the sum.
