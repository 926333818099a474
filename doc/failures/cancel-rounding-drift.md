# Cancel code rounded without error feedback

The first code for the cancel DAC on vp was the modulator's phase rounded to 1/16 of an oscillator
period, with units of 2.2 uA for half a reference period. The model at tt (the CI model bench's block
fits at tt, with the ladder's static levels and the typed cancel charge, run outside CI) locked in
17.1 us but never relocked within 100 kHz during the frames: the 100 ns mean strayed by 120 to 300 kHz,
several microseconds into a segment, and `relock` read 19.9 us.

The rounding's residue is not white while a ramp's fraction passes near a simple ratio. The first
accumulator then moves slowly, and the residue follows it for microseconds. Half a unit held that
long is 7 ps of phase on every pump pulse, 0.55 uA of mean current into R_p, 1.4 mV on vp and about
270 kHz through K_prop.

The code is now rounded to 1/32 period with first-order error feedback (`rtl/jc_cancel.sv`), so the
residue's sum over any window stays within one unit, and the cell has a sixth bit with units of
1.1 uA. On the same parameters the model reads `relock` 0.85 us, `lock_time` 16.0 us, `chirp_error`
3.7 kHz and `lock_wander_model` 29 kHz.
