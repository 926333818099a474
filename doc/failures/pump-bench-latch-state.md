# TDC pump current read with the feedback of the wrong sign

The comparator's latch is bistable in a DC solution, and separate DC runs for the up, down and idle
states sometimes landed in different states. The feedback source (2.4 uA) sits on vint too, so the TDC
pump's up and down currents came out with 5 to 12 % false mismatch on some mismatch samples. The bench
now turns each pump on within one DC sweep, with the complementary input following through a B source,
so the latch keeps its state and the difference between the two points is the pump current alone.
