# The reference buffer's delay did not settle to 0.5 ps

The transistor alignment first read the reference buffer's delay from short settling-deck runs until
two readings agreed within 0.5 ps. At tt the readings were 143.4, 138.4 and 138.6 ps, but at slow they
were 292.6, 281.7, 281.0 and 282.2 ps, and the bench stopped after four. The first move of the
reference, by the whole delay, changes the buffer's start and its delay by 5 to 11 ps. After that the
readings wander by about 1 ps, the step with which the settling deck places its edges, and no
criterion tighter than that can hold.

The alignment now takes two readings, for the divider's edge and for that edge less the first reading,
and keeps the second. Its error is about 1 ps, against the tens of ps that the transistor run's
correction is judged on.
