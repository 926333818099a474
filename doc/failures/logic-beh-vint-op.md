# Behavioural integrator at 100 kV in the operating point

With the transistor refbuf swapped in, clk_ref sat mid-rail in the operating point, so the
behavioural TDC's feedback current (gated by the clock) flowed into the 1 Gohm that only defines vint's
DC level, and vint started at 104 kV. `beh_cp_tdc` now clamps vint to the rails, as the real
integrator would saturate.
