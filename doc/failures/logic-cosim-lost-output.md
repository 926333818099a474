# Divider lost a modulus in the fast settling run

At the fast corner the settling run's phase error ran 500 ps away before the loop recovered, with the
TDC saturated. A replay of the run's clk_ref, clk_div and bit edges through the RTL in Icarus matched
the divider's own count in 356 of 358 periods. Both misses came where a rising clk_ref edge landed a
few ps after a rising clk_div edge: the RTL set a new P, but the pins kept the old one, and the divider
edge moved by two oscillator periods. ngspice's d_cosim appears to drop the first output change when a
second input edge in the same time step makes another. The logic wrapper now puts P on the pins at the
falling clk_div edge, inside the divider's 4 ns window and away from clk_ref in lock. The fast run then
kept vint between 0.55 and 0.63 V with the bits near 51 %.

Every co-simulated run of the loop bench is now checked the same way. The bench replays the run's
clk_ref, clk_div and bit changes, as the logic's bridge saw them, through the same wrapper and RTL in
Icarus, and compares the DAC code in the middle of each reference cycle and P at each divider edge
with the pins. A run that differs names its first differing cycle, and the row `logic_replay`
counts such runs. The slow settling run that first raised the question matched in all 358 cycles
(`doc/failures/loop-vrefdac-load-step.md` has the cause there).
