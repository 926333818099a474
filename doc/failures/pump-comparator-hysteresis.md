# Comparator kept its last decision

The StrongARM outputs drove a NAND latch directly. The gate that was about to flip loaded its input
node with its Miller capacitance, so the latch favoured the previous decision by 1 to 10 mV and the bits
stuck at one value for small integrator swings. We put a small inverter on each StrongARM output and
changed the latch to NOR gates. The inverters see the same state at every decision, and the comparator
now resolves 0.3 mV either way.
