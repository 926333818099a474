# Start-up fit read a settled bias current as still moving

The start-up run of the model bench measures the bias currents through zero-volt meters in series
with the receiving diodes. Under trap the meter current of `ib_vco` alternated by 0.8 % from one time
point to the next long after the bias had settled, so the fit found the trace still moving in its last
0.3 µs and failed, and the 1 % settling time it had reported before (0.54 µs) came from the ringing.

The start-up deck now runs with `method=gear`, which damps the alternation. The settling time of the
bias is 0.35 µs at tt, set by `icp_ref`, and the trace holds within 0.1 % over its last 0.3 µs.
