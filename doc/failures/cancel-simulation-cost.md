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

That cell still left the loop bench at 49 to 51 CPU minutes a corner in the clean-clone CI run,
against 31 before it and the class-AB V_cm return, and CI at 195 CPU minutes. A perf profile of
the settling run at tt put about 65 % of the time in the PSP model's evaluation, so the cost goes
with the number of MOS instances and not with their activity. A 0.15 µs slice of that run took
71 s with the cell, 42 s without it, 43 s with 28 idle dummy MOS in its place and 66 s with 56,
and 112 idle dummies cost as much as the cell.

The cell now has 43 MOS (`doc/blocks.md`): one array of NMOS sink units with one switch a bit, a
cascoded PMOS fold for the source sign, no bit inverters and no window logic. The same slice, run
with the 112-MOS cell and the new one side by side from the CI run's settling deck, with only
`tran` shortened and the cell replaced, took 51.5 and 50.2 CPU seconds against 38.3 and 36.7
(two pairs, the machine otherwise lightly loaded), and 84.0, 80.0 and 73.8 against 66.9, 47.9
and 56.9 with the cell's first fold while other work ran. The loop bench at tt
(`signoff sim signoff/jurachirp.toml loop --corner tt`, two run slots) took 26.0 CPU minutes
against 48.8 in the CI run, with 9.4, 6.8 and 7.0 CPU minutes for settle/phase, settle/word and
tr/cycles against 17.5, 14.8 and 13.2. That run read `lock_wander` 85.3 kHz, over the 80 kHz
limit that the 112-MOS cell met with 76.6 kHz (`doc/attempts.md`).
