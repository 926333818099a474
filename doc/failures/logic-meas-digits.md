# meas results keep seven digits

`meas ... when` returns its time rounded to 7 significant digits, which is 1 ps at 1.8 us and showed
up as 0.7 ps of false edge error in the divider check. Edge times are now summed from `trig`/`targ`
periods, which keep full precision. `meas` also prints a `name = value` line for every result, which a
bench parser would take for a figure, so the loop deck computes its figures with vector operations on
a `linearize`d grid and prints only them.
