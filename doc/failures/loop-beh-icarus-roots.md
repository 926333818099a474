# Behavioural loop with extra Icarus roots

`make loop-beh` compiled the logic wrapper with every file of `rtl/` and without `-s`, so each module
that the wrapper does not instantiate became a root of its own next to it. A run of the deck at tt
compiled that way gave beh_freq_error_khz = -485418 and no relock. Compiled with the wrapper as the
only root, the same deck gave 18.6 kHz. The target now passes `-s jc_logic_cosim`, as the loop bench
does for its runs. With jc_logic_cosim, which cancels the quantization in manual mode, the run gives
10.5 kHz and relocks 0.40 us after the jump (beh_relock_us).
