# Cancel DAC: low bits short at slow

With the bits going straight to the unit gates, the cancel bench read a DNL of 0.15 LSB at slow, with
odd codes and codes 3, 7 and 15 low. The bench changes the bits 0.2 ns after the rising clk_ref edge,
as the logic does, but at slow the cell's own clock path takes about 300 ps to close the window. A bit
that fell in that time closed its units early, by 60 ps against bit 4, whose NAND still waited for the
enable.

Six latches now hold cxs and the bits. They turn transparent only three gate stages after the last
output switch is off and hold again three stages after the window opens. The DNL is 0.015 LSB at slow.
Bits that change 20 ps after the edge give the same gain error within 0.02 % and a DNL of 0.04 LSB.
