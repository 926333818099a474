# bias_bm: V/R amplifier offset at fast

With the amplifier output driving the PMOS mirror gate directly, the gate sat at 0.72 V at fast while
the PMOS input pair's sources were only about 0.85 V, so the pair device on the output side was in
triode and V_x landed 8 mV high (about 3 %). We added a second stage: the amplifier drives an NMOS
(XMg) into a diode-connected PMOS unit, which sets the mirror gate by itself. The error is now below
1 mV at every corner and the loop keeps about 60 degrees of phase margin.
