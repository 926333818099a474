# Cancel DAC: charge at code 0 over the fit's bound at fast

The first clean-clone CI run with the 43-MOS `cp_cancel` stopped the model and loop benches at fast:
the model's cancel fit (`fit_cancel.sp`) read 2.197 fC a window at code 0, over its bound of half a
unit (1.8 fC). At tt and slow the same fit reads −0.29 and 0.17 fC. The cell's fold and dump buffer
leave a small standing charge in each window that grows at fast, where the fold's standing
current is largest. Every row that the model or the loop bench makes at fast gave no value, and the
ripple-capacitor fault could not be judged because `peaking` had no figure at fast.

The charge is the same in every window whatever the code, so in the loop it is a static charge. It
moves the lock point by about 2.2 fC / 0.5 mA = 4.4 fs and puts nothing into the wander. The bound of
half a unit dates from a model that left the code-0 charge out. The model now carries it
(`cancel_zero`, injected in every window beside the code's units), and the fit's bound is one unit,
which still stops a cell that leaks like a stuck bit. The model bench at fast then runs and meets
every required row (relock 0.98 us, lock_wander_model 43 kHz).
