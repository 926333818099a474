# Behavioural bias currents reversed

The enable node of `beh_bias_bm` was written with its B-source terminals swapped, so `enable` sat at
-1 and every bias output sank 50 uA instead of sourcing it (icp_ref at -0.5 V). The operating point
listing showed it; the source's terminals are now in the right order and icp_ref sits at 0.5 V.
