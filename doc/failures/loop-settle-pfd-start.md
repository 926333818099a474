# Settling runs began with a pump pulse of a whole reference period

With the divider aligned, the tt settling run still spent its first 0.4 µs recovering: the PFD
error's mean rose to +210 ps at 0.1 µs, and a 30 ps step placed before 0.4 µs was lost in it. In
the first 6.7 ns, before any clock edge, vint fell from 0.60 to 0.11 V and vp from 0.61 to 0.45 V.
The reference started at its zero crossing, so clk_ref and clk_div both sat high in the operating
point, where the PFD's arming latches have no defined state, and one pump ran until the next edges.

The settling runs now start a quarter period before a reference edge, with both clocks low, where
the PFD's idle state is the only one. The reference buffer's coupling capacitor is started at its
steady-state charge, as in the transistor runs, from the trip level that a 0.5 ns run reads at the
operating point. vint and vp now stay within 20 mV of V_cm from the start, and each step comes at
reference cycle 90 (0.6 µs), after 64 settled cycles.
