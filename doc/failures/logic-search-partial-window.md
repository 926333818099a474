# At fast every band search took a recount

The fast parameters of the model bench start the regulator in 2.8 µs, 0.8 µs past the REG wait, so
the oscillator starts 0.5 µs into the search. The first 64-cycle window held no edges and was taken
again, but the second caught the start and read 63 edges where band 8 gives 67. Bit 3 was kept on
that reading, the search went to the upper bands and needed a recount, 266 cycles in every start at
fast (872 to 876 cycles of SEARCH against 537 at tt).

The window after a late one is now taken once more before bit 3 is decided. At fast the search takes
675 cycles, and the starts lock 1.3 µs sooner. Starts whose first window holds enough edges are
unchanged.
