# Time step too small after a large .ic kick

A first kick of `.ic v(tank_p)=1.3 v(tank_n)=0.7` stopped the transient at 0.29 ns with "timestep too
small" on vfine. The operating point that honours the .ic drives the coil's DC short to vreg, so each
half carried about 150 mA, and the released tank swung several volts below vss. The kick must hold
the coil current near its steady peak of about 25 mA. The bench now uses a charge pulse instead
(see vco-ic-kick-pushing.md).
