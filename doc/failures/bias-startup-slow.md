# bias_bm: start-up took over 1 us at slow

After the cascode was added, the start-up device injected from pg into ng. The core's diode clamped
ng near 0.17 V, so the injector ran in weak inversion and pulled the large pg net down at under
1 V/us; the outputs were within 5 % only 1.1 us after en at slow. The injector now pulls pg straight
to vss. The block currents are now within 5 % 20 to 180 ns after en, and icp_ref within 360 ns.
