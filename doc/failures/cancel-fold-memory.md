# Cancel DAC: a fold that remembered the last code

The first 43-MOS `cp_cancel` had a fold of 32 µm by 0.5 µm PMOS with 8 units standing in both
legs. It met `cancel_match` (2.8, 3.3 and 3.5 % at tt, slow and fast), but the loop bench at tt
read `lock_wander` 100.0 kHz against 76.6 kHz with the cell before it, and the proportional
path's share of the 100 ns mean moved over 109 kHz peak to peak against 67 kHz, while the rms
of the wander fell from 40.2 to 35.5 kHz. The cancel bench steps its codes only in runs that
hide a memory of the previous code.

A deck that drives the cell alone with 100 cycles of codes from −25 to 21 at tt, vp = 0.6175 V,
showed it. A fit of each cycle's charge to its code and sign left 0.93 fC rms against 0.28 fC for
the cell before, and the previous cycle's code explained most of the rest: after a source cycle
the fold's gate was still settling when the next window opened, and in a sink cycle the fold's
excess current went straight into vp. The sum of the residue over 15 cycles reached 9.5 fC
against 5.0 fC.

The fold is now 16 µm by 0.25 µm, a quarter of the gate area, with 16 standing units. The same deck
leaves 0.49 fC rms and 4.4 fC over 15 cycles. The shorter fold tilts the source sign by about
8 % from slow to fast, so `cancel_match` reads 3.1, 4.0 and 4.3 % at tt, slow and fast.
