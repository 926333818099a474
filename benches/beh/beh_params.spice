* behavioural oscillator and divider coefficients, tt; a driver writes a fitted copy per corner
.param osc_f0=4.30e9 osc_band0=8 osc_vfine0=0.5 osc_vprop0=0.6
.param osc_kfine=358.4e6 osc_kfine2=0 osc_kprop=190e6 osc_band_step=27e6 osc_kpush=0
.param div_delay=400p div_nominal=28.6667
