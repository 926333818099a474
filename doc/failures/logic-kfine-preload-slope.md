# Cold start over 20 us on the fitted fine curves

The model's cold starts on parameters fitted to the schematic took 23.4 to 24.0 us, against 20 us,
with KFINE at 885 to 1214 cycles. The 115 MHz step is preloaded with KNOM, which stands for
1.4 MHz/LSB, while the fitted curves give 1.73 to 1.95 MHz/LSB in the codes the frames use. The
preload landed 27 to 46 MHz beyond the target, and the close preload, which uses the same slope, up
to 20 LSB off.

The counts of the band search cannot give a better slope. One count of 256 cycles resolves 16.4 MHz,
and a slope through the close's settled code and the count at code 128 missed the 115 MHz target by
−23 to +40 MHz over the nine fitted starts. The band step that the counts see tracks K_fine only to
±13 % across corners. With the windup of the steps removed (`logic-kfine-step-windup.md`) the starts
take 20.2 to 22.8 us. A KNOM of 62.5 LSB, the fitted slope, brings them to 18.6 to 20.6 us but
costs the logic bench's typed tt starts, whose curve is 1.4 MHz/LSB. This is not resolved: the
nominal slope has to agree with the oscillator that the model is fitted to.

The fix is on the other side: KNOM now resets to the 115 MHz difference of the oscillator as
designed, 59.60 LSB from the tt fit at the middle frame's centre, and the logic bench runs on that
fit (`tests/cases/model_params_fitted_tt.txt`) and checks the reset value against it. The preload
then misses by 3 to 8 LSB at slow and fast, and the cold starts flag lock in 15.7 to 19.0 us.
