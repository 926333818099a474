# Clock-to-output delay inside the Verilog breaks d_cosim

With d_cosim's `delay` at its 1 ps minimum and a 150 ps transport delay in the wrapper, the run logged
380 "time reversal in Icarus Shim" errors and 181 "XSPICE time is behind vtime" warnings. d_cosim has to
cut back an accepted time step whenever output appears more than `delay` after the input that caused
it, and Icarus cannot go back. The wrapper now has no delays of its own and d_cosim carries the
clock-to-output delay (`delay=150p`), which is longer than any time step, so no step is ever cut.
