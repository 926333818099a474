# Cancel bench: duplicate slice subcircuits

The first cancel deck included `circuits/cp_cancel.spice` as the other decks include their cells.
signoff replaces the cells of its library with its own copies and drops the deck's, but it kept the
deck's copies of `cp_cancel_unit` and `cp_cancel_latch`, which are no cells of the library. ngspice
then saw each of them twice and stopped with "Mismatch: 0 formal but 1 actual params" at every
instance with m.

The deck no longer includes the cell file; signoff supplies `cp_cancel` with its subcircuits. Run on
its own, the deck needs that file included by hand.
