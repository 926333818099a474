# First divider edges off by the modulator's mean quantization phase

Placing the first divider edge exactly on the first reference edge left the mean phase error of the
first modulator pattern at -68 ps (fraction 2/3 from cleared accumulators), and the loop spent the
first 0.5 us pulling it in. The deck now places the first divider edge early by that mean
(`div_lead_start`, 168 ps), and the mean phase error over the first 100 ns is -1.9 ps.
A different word needs its own value; it follows from the modulator's first outputs.
