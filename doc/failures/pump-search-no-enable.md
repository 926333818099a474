# The pumps ran during the band search

The sequencer lowers `en_pump` for the band search, and the search counts the oscillator with vp at
V_cm. No circuit took the pin: `jc_core` and `jc_pll` had no pump enable, and the co-simulation wrapper
left it open. The PFD therefore compared clk_ref with the divider at N = 28 while the oscillator ran
tens of MHz away from 28 × 150 MHz, and the proportional pump drove vp towards the end of its range.
The count then read the oscillator where vp had pulled it, not where vp at V_cm puts it.

No bench saw it, because every transistor loop run starts in manual mode from presets after the
search, and the model gated both pumps with `en_pump` and tied vp to V_cm while it was low, which the
circuit did not do.

The search bench (`benches/search.sp`) runs `jc_core` with the search's pins and clk_div from a 1 kΩ
driver at 152 and at 146 MHz. On the circuit without an enable it read vp 394 to 535 mV off V_cm at
tt over the crossings of supply and temperature, 359 to 491 mV at slow and 455 to 554 mV at fast
(schematic). The model with its pumps acting whenever the bias is up, each side stopped beyond the
point where its current has halved (+0.49 and −0.54 V about V_cm at tt, from `fit_range.sp`), ended
the cold starts at 4.20 and 4.28 GHz in `cal_fail` and locked the one at 4.24 GHz after 26.0 µs on
its tt fit. The logic bench failed 116 checks on the same file.

## Fix

The PFD has an enable. With `en` low the first stage of its reset delay holds the reset asserted, so
neither pump switches on, and R_p holds vp at V_cm through the V_cm return. `jc_core` and `jc_pll`
take `en_pump` from the logic, and the co-simulation wrapper drives it. The two devices sit off the
edge that starts a reset, and the reset overlap fitted at tt moved from 356.9 to 361.8 ps.

The model gates the PFD with the pin, as the circuit does: with `en_pump` low no edge reaches the
pumps, while the cancel DAC keeps its code-0 charge and vp relaxes through R_p, with no reset when
the pin rises. The search bench then holds vp within 1.6, 1.4 and 2.4 mV of V_cm at tt, slow and fast
over the four crossings (schematic, `signoff sim`); the cancel DAC's charge at code 0 sets most of
what is left. In the clean-clone CI run the cold starts lock within 15.65, 17.04 and 15.88 µs at tt, slow and
fast, and the model stops each side of the pump where vp reaches the end of its range.

A `.ic` that started vp at 0.6 V for the operating point at ss and −40 C left vp settling towards the
corner's own V_cm through the bench's window and read 2 to 3 mV, so the bench gives a `.nodeset`.

The model first stopped a side of the pump at the next event after vp passed the end of its range,
so a long pulse carried vp up to 39 mV beyond it (the model test `pump_stops_beyond_its_range`). The
interval now ends where vp reaches the end, found by bisection of the closed-form vp.
