# Unknown outputs passed the integrator checks

The first intfilt testbench held `rst_n` low from its declaration, which makes no falling edge, so
the accumulator and the requantizer were never reset. `dac` stayed unknown, a comparison with it was
unknown, the `if` took the else branch, and every requantizer range check printed PASS. Casting the
unknown reset check to `int` gave 0 errors as well. The testbenches now drive an explicit falling edge
of reset, compare with `!==` and `===`, and count an unknown output as an error (`$isunknown`).
