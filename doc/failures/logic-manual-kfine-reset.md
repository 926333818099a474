# Manual mode kept the reset K_fine

The loop runs co-simulate jc_logic in manual mode, and the quantization cancelling there takes its
gain from the sequencer's code difference for 115 MHz. The sequencer loads that difference from KNOM
only where the band search starts. With CTRL.manual written together with CTRL.enable, the sequencer
goes from the VCO wait straight into manual mode and keeps the difference's reset value, 59.6 LSB
(KFINE 0x3B9A), so the run's `+knom` had no effect. An Icarus run of the wrapper booted that way showed
a cancel gain of 3576 for KNOM = 14983 (58.53 LSB), where 3511 was wanted.

The wrapper `benches/cosim/jc_logic_cosim.sv` now writes CTRL.enable alone, waits until STATUS shows
the search, and then sets CTRL.manual, so the sequencer enters manual mode from the search with
KFINE equal to KNOM. The same run then showed a cancel gain of 3511.

The model's own manual boot writes both bits at once, so it kept the reset value too. The sequencer
now loads the difference from KNOM on the path from the VCO wait into manual mode as well, as no
calibration has run there. A later switch to manual mode keeps a measured difference.
