# The DAC's output poles sit lower than planned

The loop's dynamics took the DAC's output filter with 0.72 pF on `vfine`, which puts its poles at 5.8
and 25 MHz. The model bench fits the step from code 64 to 192 into the oscillator's own fine varactor
(oscillator off), and finds 3.2 and 9.9 MHz at tt, a delay of 66 ns against the planned 34 ns. Seen from
`vfine`, the varactor arrays and their AC-coupled gates add about 1.1 pF more than planned.

The model takes the fitted poles at each corner, so its loop carries the extra lag of the integral
path. The step is fitted with the oscillator off, because 0.8 µs of a running tank costs far more than
the bench's budget, and the swing changes the varactors' mean capacitance a little.
