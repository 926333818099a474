# TSPC stage 1 lost its state through charge sharing

The last cell never swallowed, so N = 24 divided by 16. Its clock stays high for almost 1 ns,
and in stage 1 the clock PMOS sat at the top of the three-high stack. When `modout` fell during
that phase, the PMOS under it connected `xa` to the stack's middle node, still at vdd, and
lifted `xa` to about 0.5 V. `ya` then leaked down and `qa` rose while the clock was high.

The clock PMOS now sits next to the output node in every stage-1 stack (both flip-flops of
`tspc23` and the `modout` flip-flop of `cml23`), so a high clock cuts `xa` off from the stack.
