# Lock flag raised 109 kHz off

With the close fixed, the model's cold start at f0 = 4.24 GHz raised the lock flag while the 100 ns
mean frequency was 109 kHz below its target, over the 100 kHz that the lock_time row allows. The lock
windows ran without the quantization cancelling, which started only with the flag, and the divider's
quantization left the 100 ns mean wandering by 100 to 200 kHz. The cancelling now starts with
LOCKWAIT, after the calibrations, and the flag is raised within 50 kHz at the three f0.
