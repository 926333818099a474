# False pushing from an .ic kick

With the tank kicked by `.ic v(tank_p)=1.05 v(tank_n)=0.95`, the bench reported -240 MHz/V of pushing,
while a small-signal sweep showed only 7 fF/V of tank change. The forced operating point charges the
varactor coupling capacitors to the kick voltage instead of vreg, and once released that error holds the
varactor gates off vvar until the gate bias resistors drain it (about 56 ns with 40 kΩ). Away from
vreg = 1.0 V the kick is no longer symmetric, so the offset followed vreg. The bench now starts the tank
with a 0.6 pC differential current pulse, which leaves every DC charge alone, the gate resistors are
10 kΩ, and pushing reads about -4 MHz/V.
