# Single-ended CML inputs failed at vreg = 0.95 V

The first `cml23` built its NOR and AND inputs single-ended, against a replica reference halfway
down the swing. That worked at 1.0 V, but with vreg at its low limit of 0.95 V in the slow corner
the latch levels moved away from the reference: the master of state A reached only +0.16 V in
its high state, the cell stuck when it had to divide by 3, and every period of the bench was wrong.

All four latches now take QA or b1 differentially. QB enters state A's master through one
12 µm device beside the qan device, which it outweighs 3:1 in the only cycle where both are high,
and it only has to hold a1 where it already is. The gating by p and modin uses wide force devices
driven at full CMOS level. The cell now divides by 3 at 5.6 GHz with vreg = 0.95 V at slow.
