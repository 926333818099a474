# The K_fine step back after a long slew went the wrong way

At slow, a retry's step up slewed 15 LSB to code 189 and the TDC reversed. The step back that should
take off the 48 cycles of slew after the frequency crossed moved the code 7 LSB up, to 196, and the
code then took 1.4 µs to come back to 183. The step's sign came from the TDC bit of the cycle after
the reversal. The run counter reports a reversal one cycle late, and near the end of a run the bit
may flip back for a cycle, so that bit was the old direction again.

The step back now goes toward the preload, which is the direction the slew came from. The retry at
slow and 4.20 GHz went from 22.4 to 20.1 µs with this alone.
