# Edge probes that failed starts with large preload misses

An edge probe that held the edge code for 16 cycles and counted the TDC's ones over the next 48
failed two starts of the logic bench at tt. On its 1.0 MHz/LSB and −50 % fine curves the preloads
miss by 45 to 100 LSB, so the probe acted on a target inside the band. The TDC was still on the rail
of the slew during the short count and read the target as beyond the band. The start moved to a
neighbour that could not hold the frame and ended in FAIL. The probe now holds 48 cycles and counts
64.

A probe that found the target inside first resumed from the edge, and the code had the whole way
back to cover. The Icarus start on the 1.0 MHz/LSB behavioural curve took 3848 cycles against its
limit of 3300. Resuming from the code the probe had left failed the other way: on the −50 % curve
the top lay 74 LSB further on, and the step up ran into its 768-cycle limit. The acquisition now
resumes halfway between the two, and the −50 % start locks in 23.5 µs and the Icarus one in 3155
cycles.
