# Pump trim chose icp 0 near the fine curve's knee

At the fast corner the model's cold starts set icp to 0 or 1, and the manual runs with those gains
gave a bandwidth of 1.27 MHz and 2.76 dB of peaking (model, schematic fits). The trim offset the
frozen code by 2 MHz worth of LSB, computed from the 115 MHz average of K_fine. At fast the frames
start at codes 74 to 86, near the lower knee of the S-shaped fine curve, where the local slope is
about half the average. The offsets were then nearer 1 MHz than 2 MHz, the TDC's response read as a
loop gain twice too high, and the trim lowered the pump current.

The trim now offsets the word by ±874 LSB (±2.0 MHz) with the code frozen. The target moves by the
same amount wherever the code sits, and the proportional path alone must hold it. The model chose
icp 3 to 4 at every corner and gave 1.99, 1.94 and 1.80 MHz with 1.07, 1.31 and 1.16 dB at tt, slow
and fast.
