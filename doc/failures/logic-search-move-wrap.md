# Band search ran to band 15 after a one-band error

The first closed-loop testbench run at f0 = 4.20 GHz ended the search at band 15 and then needed a
second recount. The move after the 256-cycle count subtracted one band step from the remaining error
per cycle until it was below half a step, but the remainder was unsigned: an error just under one
step went below zero, wrapped to a large value and kept the loop moving until the move limit. The
remainder is now signed, so the loop stops as soon as it goes under half a step.
