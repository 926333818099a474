# Edge hysteresis let ringing through on one side

The first `crossings` armed a rising edge once the signal had been hysteresis below the level and then
took the next crossing of the level. Ringing just after a real edge that dipped back through the level
without reaching the far threshold still counted as an extra edge of the opposite direction, because
the arming test only looked at one side.

We now keep a low/high state like a Schmitt trigger. An edge is confirmed when the signal reaches
the far threshold, and its time is the last crossing of the level itself, so the edge time has no
bias. The test `crossings_hysteresis_rejects_ringing` rings through the level after both edges.
