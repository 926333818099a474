# Settling run started half a reference period off

A settling run at tt began with the divider's edges 3.2 ns from the reference's, the TDC saturated
and vint at 1.08 V, and it slipped cycles for 1 µs before it locked. Its three alignment probes had
each reported the divider within 0.3 ps of the reference. With the divider half a period off, the
PFD pairs its edges alternately 3.2 ns early and 3.2 ns late, and the probes' plain mean over three
cycles read near zero.

The probes now take the mean on the unit circle, angle 2π·error/T per cycle, which reads a divider
half a period off as 3.3 ns and moves it by 180°.
