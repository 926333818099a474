# Cancel DAC that doubled the loop bench's CPU time

The first `cp_cancel` gave each unit slice its own gates (an enable per sign, a dump gate per array and
a rail gate) and put a latch on every input, so that bits changing just after the rising clk_ref edge
could not cut the closing window short. It met its bench, but in the loop bench at tt the transistor
core's runs took 69 CPU minutes against 31 before: the settling runs 20.2 and 26.9 minutes against
8.6 and 10.9, and the ten transistor cycles 15.7 against 9.7. A 0.5 ns run, which is nearly all
operating point, took 0.40 CPU minutes against 0.07, and the same run without the latches 0.11. The
latches are bistable, so the operating point needed far more iterations, and the slices' gates
switched on every clock edge in every one of the six slices.

The cell is now drawn with one steering of each array's sum node per window (to vp, to its rail, or to
the dump) and units steered by their bits alone. The bits change only after the window has closed,
while both sums sit on the dump, so a change puts no charge on vp and needs no latch. The cell has
64 MOS and six slices of 8, and a 0.03 us alignment run of the loop bench at tt takes 21 CPU seconds
against 51 with the first cell and 15 without a cancel DAC.
