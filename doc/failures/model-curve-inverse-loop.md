# Tuning curve inverse looped on an unreachable frequency

With the `search_aims_at_f0` fault planted, the logic bench's first band-retry case squeezed a band
whose fine curve flattens below code 16, and asked the model for the code of 4.20 GHz on it.
`Curve::inverse` widened its bracket by one span at a time while the curve never came down to the
value, so the bench spun until sign-off's 10-minute time-out. Sign-off then read the fault as not
caught, because a time-out is no catch, and the CI run failed.

The inverse now gives up after 64 spans with an error that names the value, and the logic bench runs
each suite under a guard: a case left by an error is printed as ERROR, counts as a failure, and the
next suite runs. With the fault the bench ends in 2.6 s with 81 failures. The model test
`tuning_curve_out_of_reach` holds both ends.
