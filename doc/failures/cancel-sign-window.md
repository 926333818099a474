# Cancel DAC: source and sink with different charges at the window edges

In the lean `cp_cancel` the source sign first left through a PMOS switch on clk and the sink sign
through an NMOS switch on the inverted clk, each with its own switch to the dump. The cancel bench
then read the source 3 to 10 % below the sink at the same code, and the gap moved by 8 % between
slow and fast. Outside the window each output sits on the dump, which the buffer lets move by tens
of millivolts under the array's current, and at each window edge the output node jumps between
the dump and vp. The jump adds C ΔV to the charge of either sign, and the sink's node carries the
array's sum node with about twice the capacitance of the fold's output.

The fold's output and the sink array now share one output node, which transmission gates take to
vp or to the dump. The dump gate is twice as wide as the window gate, so that the node sits at
about the same voltage on either side of the edges while the buffer carries the array's current.
