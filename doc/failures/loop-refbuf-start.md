# Reference edges drift after a late start

The reference buffer is AC-coupled with a 50 ns time constant, so any start of the reference that is not
zero-mean, such as a sine that begins off its zero crossing after the operating point, leaves a DC error
at the input inverter that shifts the edges by up to 1 ns and decays over 200 ns. The transistor runs keep
the sine running from time zero and set the coupling node with `.ic` to the buffer's trip point plus the
sine's value at time zero, the charge it holds in steady state. The trip point comes from the first
alignment run, which has no such `.ic`.
