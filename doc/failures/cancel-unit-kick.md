# Cancel DAC: bit changes that kick the sink bias

In the lean `cp_cancel` an off unit's drain floats to vss and comes back when its bit turns on,
outside the window. With units of 0.92 µm by 2 µm in weak inversion, the cancel bench read 12.6 fC
more for code 32 right after code 0 than after code 31 (11 % of the charge at tt). Turning 32 units
from triode to saturation releases their channel charge into bn, and the sink diode, which carried
only the array's full scale and had every unit's gate on its node, had not settled it when the
window opened 3 ns later.

The units are now 0.2 µm by 2 µm, a quarter of the gate area, and the sink diode carries about
twice the array's full scale, so bn settles within the 3 ns. The two code 32 cycles now differ by
1.0 to 1.4 fC at every corner. The narrow units run in strong inversion, which also
lowers their output conductance from 12 % to 5 % over 0.3 V of drain voltage.
