# PFD gain away from one near zero offset

The first PFD and pump gave 1.3 to 1.6 times the expected charge for a given offset, and the error depended
on which input arrived last. The NAND3 behind `up_n` drove the output pass gate and the big final inverter
directly, so its edges were slow and the short pulse of the late input was cut short by the reset. The
reset NAND4 also had `ref_edge` at the top of its stack and `div_edge` near the bottom, so a late `ref`
reset faster than a late `div`. We buffered the NAND3 outputs with one inverter, moved both edge inputs
to the bottom of the NAND4 stack and sized the final drivers for the pump gates. The gain is now 0.95 to
1.05 between -200 and +200 ps.
