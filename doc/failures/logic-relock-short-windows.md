# The re-close after a loss of lock timed out with the shorter trim

After the trim counts were cut to 64 cycles, the logic bench's `loss_escalation` case at tt failed
its first loss: the re-close found the code, but LOCKWAIT gave up after 24 windows and the search
ran instead. The bench's 20 MHz step stays on, so the loop sits at code 78, near the lower knee, and
the 64-cycle means moved by 0.01 to 0.05 LSB from one window to the next against a threshold of
0.027 LSB. Three steady windows in a row came after 24.1 windows before the change and after more
than 24 with it. The outcome followed the timing of the start, not the design.

The re-close now judges lock on 128-cycle windows, whose means move less. In a model run of the same
step it locked 12 µs after the loss. The cold start keeps its 64-cycle windows. The case now passes
at slow and fast as well, where it failed before.
