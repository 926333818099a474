# Whole-loop operating point fell back to a transient start

The first transistor loop deck kicked the oscillator with `.ic v(tank_p)=1.05 v(tank_n)=0.95`. Dynamic
and true gmin stepping and then source stepping all failed, and ngspice fell back to its transient
operating point, which had not finished after ten minutes. The forced 0.1 V sits across the coil's DC
short (as in vco-ic-coil-current.md). The loop decks now start the oscillator with the 0.6 pC current
pulse of the oscillator bench, and the operating point converges by source stepping in about 16 s.
