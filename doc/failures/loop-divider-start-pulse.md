# Transistor alignment took a start-up pulse for the divider's first edge

At slow the first alignment probe of the transistor runs reported the divider's first edge at
1.56 ns, and the reference was moved there. The chain cannot divide that early: 16 oscillator
periods take 3.7 ns. clk_div pulsed once near 1.3 ns while the tank's swing built up and the TSPC
cells' held nodes were released, and the real first edge came at 5.2 ns. An earlier probe with other
presets had seen no such pulse, because it stayed under the edge detector's hysteresis.

The transistor runs now ignore clk_div edges in their first 3 ns, in the alignment as well as in the
counts and phase errors.
