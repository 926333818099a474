# Closed-loop testbench showed cycle slips in lock

At fractional words the logic testbench's loop saturated the TDC for a window every few hundred
cycles, which looked like a marginal loop. The phase detector of the behavioural model reads the
divider's phase from its last edge and the scheduled next one, and the next edge was computed 1 ps
after each divider edge. A reference edge inside that picosecond divided by nearly zero and counted
a whole cycle slip. The model now sets the next edge from the last period at once and refines it
when p is read, and the loop holds lock at every word.
