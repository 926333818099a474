# bias_bm: beta-multiplier current followed the supply

The first core moved its current by about 40 %/V of supply at slow, and V_x by 60 mV/V. The K = 8
device runs in weak inversion with only about 0.1 V across the source resistor, and its drain sat on
the PMOS diode, so drain-induced barrier lowering shifted its threshold by a large fraction of that
0.1 V. We put an NMOS cascode (XMc) on top of it, biased one Vgs above V_x from the V_x branch. The
sensitivity dropped to about 6 %/V, and the core current was reset to 10 uA a branch with a shorter
source resistor.
