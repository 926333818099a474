# Steering node glitch at every switch transition

With plain complementary drive, `up`/`upb` and `dn`/`dnb` crossed near 0.6 V, where both switches of a
steering pair are off: the PMOS steering node sits near 0.7 V and the NMOS one near 0.4 V. The node then
jumped by 0.1 to 0.2 V and gave back its charge to `vp`, worth about 20 ps of down current per cycle.
We now size the final PFD inverters so that `up`/`upb` fall fast and rise slowly (they cross low, both
PMOS on) and `dn`/`dnb` rise fast and fall slowly (they cross high, both NMOS on).
