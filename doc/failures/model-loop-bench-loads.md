# The loop bench's model fitted with the transistor oscillator's loads

The settling runs' behavioural oscillator (`benches/beh/beh_oscdiv.spice`) loads vfine with 0.2 pF and
vprop with 0.15 pF. The loop bench's model took its DAC poles and its vprop capacitance from the
model bench's block runs, which load both nodes with the transistor oscillator's varactors. At tt the
model's DAC filter had poles at 3.2 and 9.9 MHz where the settling runs' DAC has 5.7 and 23.9 MHz, and
its vprop capacitance was 2.99 pF where the settling runs have 2.82 pF. The model so compared a slower
integral path and a lower ripple pole with the settling runs, and the slower DAC also hid most of the
reference's sag (`doc/failures/dac-reference-sag.md`) from the comparison of the wander.

The same bench also referred its linear oscillator to the operating point's vfine at the fitted code,
interpolated between the table's codes, where the settling runs refer it to the vfine measured on
transistors at that code. The two differed by 0.27, −0.10 and 0.32 mV (0.07, −0.03 and 0.08 LSB) at
tt, slow and fast.

## Fix

`fit_dac.sp` and `fit_rc.sp` take the oscillator's load as a key. The model bench passes the
transistor oscillator and the loop bench the settling runs' pin loads, and the loop bench's table runs
through the settling runs' own vfine at the fitted frequency. At tt the loop bench's fits then read DAC
poles at 5.71 and 23.9 MHz and C_r at 2.82 pF.
