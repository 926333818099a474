# Edge count raced the capture edge

The word synchroniser testbench counted source edges in one `always` block and read the count in
another on the same edge. The order of the two is not defined, so the busy time read one cycle long
at some captures (6 cycles instead of 4 or 5). The count and the capture bookkeeping now share one
block. The destination clock is also placed half a simulation step off the source grid (1 ps unit,
100 fs precision), so no clk_div edge ever coincides with a clk_ref edge and the latency counts are
exact.
