# The first cell took modin at the edge of its window

The first cell takes `modin` (from the second cell, launched by `out`) once per division cycle,
inside a window one period of `out` long. With the CML to CMOS converter fed from the slave (QA),
the path from the input edge through `out` and the second cell back to the swallow input took
about 430 ps at slow, 4.7 GHz, which is two input periods. The swallow then happened one output
period late. The count still came out right, but only by luck, and the setup margin was negative.

The converter now reads the master, which leads QA by half a period, and `modin` is gated in the
slave of state B, which closes half a period after the master. Two small inverters in the `modin`
path then centre the sample: about 80 ps of setup at slow, 4.7 GHz and 80 ps of hold at fast,
4.0 GHz. The window's two ends move apart with the CMOS delays across corners, so this margin
is what limits the chain's frequency range.
