# vref: the threshold filter slowed the whole block's start-up

The comparator threshold `vth` first had a start-up switch from `ib` like the one on `vf`. During the
bypass `ib` alone charges the filter capacitors, and with the 15 pF of `vth` on top of the 7.4 pF of
`vf` it took three times as long. `vm`, which biases both amplifiers, waits for that node, so on the
bias bench at tt `vrefdac` and `vcm` took 6.0 µs to settle within 1 % instead of 2.1 and 1.6 µs.

We moved the bypass to `vcm`, which the follower pair charges quickly. A transmission gate ties `vth`
to `vcm` while the bypass is on. The 240 kΩ branch from `ib` still drew 1 to 2 µA from `ib` because
`vcm` lags behind `ib` for the first microsecond, so a series switch now opens that branch for the same
window. `vrefdac` settles as before (2.09, 2.77 and 1.61 µs at tt, slow and fast). `vcm` takes 1.70,
2.35 and 1.26 µs, against 1.59, 2.09 and 1.24 µs with the single follower, and stays within the block's
start-up, which `vrefdac` sets.
