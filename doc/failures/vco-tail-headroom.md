# Tail current source in triode

With a 24 µm core pair and a 0.5 µm tail, the operating point put the tail drain at 0.21 V, and the
tail delivered about 2.8 mA instead of 3.5 mA. The tank's centre sits at vreg = 1.0 V, so the core
pair's gate-source voltage comes straight out of the tail's headroom. The pair is now 40 µm wide,
the tail and its reference use L = 0.3 µm at half the current density, and the enable switch is
100 µm wide. The tail node now sits near 0.39 V in oscillation. The output buffer had the same
problem (tail at 0.11 V) and got a 24 µm pair and a 0.3 µm tail.
