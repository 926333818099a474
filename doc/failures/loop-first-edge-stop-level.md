# The first-edge probe stopped before its edge counted

The transistor run that finds the divider's first edge was stopped by ngspice as soon as clk_div
passed half the supply. The bench's edge search only counts an edge once the signal has gone 10 % of
the supply beyond that level, so the run ended at 4.30 ns with the edge inside it but not counted,
and the bench reported no divider edge within 12 ns.

The probe now stops at 80 % of the supply, a few ps later on a 60 ps edge, which is past the search's
hysteresis.
