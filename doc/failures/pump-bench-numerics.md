# Mean pump current off by a few picoseconds in the bench

At the default tolerances the mean current per offset scattered by 2 to 4 ps of equivalent phase, which
made the local PFD gain look anywhere between 0.6 and 1.6. The charge of each pulse was integrated too
coarsely. The bench now sets chgtol=1e-16 with reltol=1e-3, which agrees within 0.5 ps with a run at
reltol=1e-4 and 5 ps steps. Up and down currents are taken from DC sweeps, not from slopes of the
transient, because the slopes also carry the PFD's own nonlinearity.
