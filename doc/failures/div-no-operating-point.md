# The chain had no DC operating point

With the tank at rest the first cell's output sits high, so the second cell's clock is high.
A TSPC flip-flop with its clock high closes a loop from `qa` through `xa` and `ya` back to `qa`
over nodes that only leakage holds, and ngspice's gmin and source stepping both failed.

The bench sets `.ic` on `qa` and `qm` of every `tspc23`, which breaks the loop during the
operating point and releases it at the first time step. The closed loop needs the same lines.
