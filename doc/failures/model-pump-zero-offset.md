# The model's pump charge at zero phase offset

The model put the pumps' charge at zero phase offset down to the overlap's mismatch alone: while both
pumps were on for the reset overlap, the net current was I_up − I_dn. The pump bench measures that
charge directly, in its cycle at zero offset, and it is larger. Referred to zero offset along the
down slope (the PFD's inputs read the nominal zero cycle 10.7 to 11.2 ps early), the proportional
pump puts on −2.2, −10.6 and −0.9 fC a cycle at tt, slow and fast, where the overlap's mismatch gives
−0.3, −3.7 and −0.7 fC. The TDC pump puts on −0.2, −0.8 and +0.1 fC, where the mismatch gives +0.5,
−2.7 and +0.1 fC. The rest is the switches' charge injection and the steering nodes' charge sharing,
which come with every cycle whatever its offset.

The TDC sets the lock point where its own charge is zero, so at slow the model locked 33 ps late,
where its proportional pump pushed 10 fC a cycle into vp. The model then took about 1 µs from the
settling runs' presets (vp and vint at V_cm) to pull vfine down by 1.8 mV against vprop's 5 mV rise,
and its phase drifted by 20 ps over that time. This is the drift for which the loop bench steps the
model 360 cycles after the settling runs.

## Fix

Both fitted charges are model parameters now (`pump_q0`, `tdc_q0`), and while both pumps are on each
puts its charge over the overlap. From the same presets the model at slow then settles within about
50 cycles. `agree_phase_pct` at slow on the CI run's presets moved from 22.7 to 18.8 %, and tt and
fast stayed within 0.5 %.
