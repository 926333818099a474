# Divider edges late by 0.2 ps per MHz of frequency change

ngspice 45's d_osc takes each half period from the control value at three quarters of that half, so
the divider edges carried an error of -0.20 ps per MHz of frequency change since the start: 3.8 ps for
an 18 MHz swing in `benches/beh/oscdiv_check.sp`. The frequency now passes through a first-order
all-pass that delays it by a quarter half period, so each half period uses its mid value. The error
against the exact phase count is 0.25 ps at most for the same drive.
