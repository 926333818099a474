# Co-simulation hangs on a second analysis

An `op` followed by `tran` in one ngspice session hung with ngspice idle: the Icarus simulation
behind d_cosim cannot be restarted once it has run. Every deck that co-simulates the logic now runs
exactly one analysis (`tran`), and the presets that an `op` would have shown are put on the pins in the
deck itself (see logic-preset-glitch.md).
