# A one-edge band count cost two recounts, and cold starts at slow passed 20 µs

The model's cold starts met one phase of clk_div against clk_ref at the first band count each,
fixed by the fitted start-up times, and the model bench ran three f0. The row `lock_time_sweep` now
runs 1610 cold starts at each corner: f0 from 4.20 to 4.28 GHz in 0.5 MHz steps, each with the
oscillator's start-up time moved over one divider period in ten steps. On the model bench's fits
(`signoff sim signoff/jurachirp.toml model --corner CORNER`, model) it read 18.29 µs at tt,
21.33 µs at slow and 18.55 µs at fast; 29 starts at slow took more than 20 µs.

At slow, f0 = 4.2635 GHz, with the start-up 2.01 ns later, the centre is 4321 MHz and band 12 runs at
4283 MHz, 65.3 edges in a 64-cycle window. The count read 66 (4331 MHz), so bit 2 was cleared, and
the search went through bands 10 and 11. The 256-cycle count at band 11 read 72 MHz low; three
nominal steps of 25 MHz moved the band to 14, whose recount read 27 MHz high, and a second move and
recount ended at band 13. The two recounts (532 cycles, 3.5 µs) put the lock flag at 21.33 µs.

Cause: bits 3 to 1 are decided on 64, 64 and 128-cycle counts whose one-edge error (65.6 and
32.8 MHz at N = 28) is larger than a band step, so the divider's phase decides a bit whenever the
trial band lies that near the centre. Each wrong bit cost a recount, and a move in nominal steps
overshot the upper bands' 28 to 30 MHz steps at slow and cost a second one.

Fix (`jc_seq`): after the move the search ends without a recount, and the error left sets the close
preload. A first attempt kept rounding the move at half a step: the sweep then read 20.85 µs at slow,
three starts at f0 = 4.2545 and 4.2550 GHz moving from band 11 to band 14 instead of 13, where f0 lies
near the lower knee (code 76) and CLOSE took 5.5 µs. The move now counts a step while more than three
quarters of one remains. The sweep reads 16.21, 17.93 and 17.21 µs at tt, slow and fast, and
the logic bench's `retry_low_4280` on the fitted tt file 17.83 µs, where it read 20.33 µs.
