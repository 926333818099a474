# Cancel bench: code 0 read up to 0.3 fC

The first cancel bench took the charge a cycle from `meas integ` on the current of the source that
holds vp. The transient takes backward-Euler steps at every breakpoint of the clock and bit sources,
but `meas` integrates the sampled current by the trapezoid rule, so each switching edge left a few
tenths of a femtocoulomb. Code 0 read 0.1 to 0.3 fC depending on the time step, against 0.01 fC with
10 ps steps, and the DNL moved by 0.02 LSB.

The deck now copies that current into a 1 pF integrator with a current-controlled source, so the charge
follows the simulator's own steps, and reads it against its value at the start because `meas` keeps
seven digits and the cell's leakage through the integrator's 1 TΩ keeps it far from zero. The leakage
is added back from the same reading. Code 0 now reads 0.011 fC at tt with 25 ps and with 10 ps steps.
