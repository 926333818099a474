# Oscillator start run stopped on vfine at the fast corner

The start run of the model bench first used a 10 ps step, since it follows the envelope rather than the
frequency. At the fast corner ngspice stopped at 7.1 ns with "timestep too small" on `vfine`, where the
hold branch's 100 nH meets the DAC's capacitance and the rectified current of the full swing.

The run now takes the 4.6 ps step of every other oscillator run. It passes at all three corners and costs
about 8 CPU seconds.
