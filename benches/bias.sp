jurachirp bias bench: bias_bm with diode loads, vref with the DAC-like load

.include ../circuits/bias_bm.spice
.include ../circuits/vref.spice

Vdd vdd 0 dc {vdd} ac 1
Ven enr 0 dc {vdd} pulse(0 {vdd} 100n 50p 50p 1 2)
Ren enr en 1k

* bias and the receiving diodes, each through a zero-volt meter
Xbias vdd 0 en ibvco ibcml ibbuf ibldo ibref icpref bias_bm
Vmvco ibvco dvco 0
Vmcml ibcml dcml 0
Vmbuf ibbuf dbuf 0
Vmldo ibldo dldo 0
Vmcp icpref dcp 0
XDvco dvco dvco 0 0 sg13_lv_nmos w=2u l=1u ng=1
XDcml dcml dcml 0 0 sg13_lv_nmos w=2u l=1u ng=1
XDbuf dbuf dbuf 0 0 sg13_lv_nmos w=2u l=1u ng=1
XDldo dldo dldo 0 0 sg13_lv_nmos w=2u l=1u ng=1
XDcp dcp dcp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* one R_p segment across 1 V, to express icp_ref as R_p I_cp
Vseg seg 0 1
XRseg seg 0 0 rppd w=2u l=19u b=0

* references, ib_ref through a meter
Vmref ibref dref 0
Vmsup vdd vddref 0
Xref vddref 0 en dref vrefdac vcm vvar vth vref

* DAC ladder, proportional path R_p and C_p, varactor gates
Rladder vrefdac 0 10k
XRp vcm vp 0 rppd w=2u l=19u b=0
XCp vp 0 cap_cmim w=103u l=103u
Cvar vvar 0 1p

* test currents into the return (its output impedance and DC load) and into the DAC reference
Itest 0 vcm dc 0 ac 0
Idac 0 vrefdac dc 0 ac 0

.control
set noaskquit

op
let ua = 1e6
let i_vco = i(Vmvco) * ua
let i_cml = i(Vmcml) * ua
let i_buf = i(Vmbuf) * ua
let i_ldo = i(Vmldo) * ua
let i_ref = i(Vmref) * ua
let i_cp = i(Vmcp) * ua
let rp_icp = -i(Vmcp) / i(Vseg)
let vx = v(xbias.fb)
let i_core = (-i(Vdd) - i(Vmsup)) * ua - i_vco - i_cml - i_buf - i_ldo - i_ref - i_cp
let i_vref = (i(Vmsup) - v(vrefdac)/10k) * ua
let v_dac = v(vrefdac)
let v_cm = v(vcm)
let v_var = v(vvar)
let v_th = v(vth)
echo "ib_vco_ua = $&i_vco"
echo "ib_cml_ua = $&i_cml"
echo "ib_buf_ua = $&i_buf"
echo "ib_ldo_ua = $&i_ldo"
echo "ib_ref_ua = $&i_ref"
echo "icp_ref_ua = $&i_cp"
echo "vx_v = $&vx"
echo "rp_icp_v = $&rp_icp"
echo "bias_core_ua = $&i_core"
echo "vref_iq_ua = $&i_vref"
echo "vrefdac_v = $&v_dac"
echo "vcm_v = $&v_cm"
echo "vvar_v = $&v_var"
echo "vth_v = $&v_th"

* output impedance of the return, 10 kHz to 20 MHz, with the supply quiet
alter Vdd acmag = 0
alter Itest acmag = 1
ac dec 40 1e4 2e7
let z = mag(v(vcm))
let z_max = vecmax(z)
let f_peak = vecmax(real(frequency) * (z ge z_max)) / 1e6
echo "vcm_zout_ohm = $&z_max"
echo "vcm_zout_peak_mhz = $&f_peak"
alter Itest acmag = 0

* output impedance of the DAC reference, 10 kHz to 30 MHz, with the ladder's largest current
alter Idac acmag = 1
ac dec 40 1e4 3e7
let z = mag(v(vrefdac))
let z_max = vecmax(z)
let f_peak = vecmax(real(frequency) * (z ge z_max)) / 1e6
echo "vrefdac_zout_ohm = $&z_max"
echo "vrefdac_zout_peak_mhz = $&f_peak"
alter Idac acmag = 0
alter Vdd acmag = 1

* V_cm shift with the whole pump at icp = 7 drawn from the return and pushed into it
dc Itest -0.6875m 0.6875m 0.6875m
let shift = vecmax(abs(v(vcm) - v(vcm)[1])) * 1e3
echo "vcm_load_shift_mv = $&shift"

* noise densities at 100 kHz and 1 MHz
noise v(vrefdac) Vdd dec 10 1e4 1e7
setplot previous
let n = onoise_spectrum * 1e9
let n_100k = n[10]
let n_1m = n[20]
echo "noise_vrefdac_100khz_nv = $&n_100k"
echo "noise_vrefdac_1mhz_nv = $&n_1m"
noise v(vcm) Vdd dec 10 1e4 1e7
setplot previous
let n = onoise_spectrum * 1e9
let n_100k = n[10]
let n_1m = n[20]
echo "noise_vcm_100khz_nv = $&n_100k"
echo "noise_vcm_1mhz_nv = $&n_1m"
noise v(vvar) Vdd dec 10 1e4 1e7
setplot previous
let n = onoise_spectrum * 1e9
let n_100k = n[10]
let n_1m = n[20]
echo "noise_vvar_100khz_nv = $&n_100k"
echo "noise_vvar_1mhz_nv = $&n_1m"
noise v(vth) Vdd dec 10 1e4 1e7
setplot previous
let n = onoise_spectrum * 1e9
let n_100k = n[10]
let n_1m = n[20]
echo "noise_vth_100khz_nv = $&n_100k"
echo "noise_vth_1mhz_nv = $&n_1m"

* start-up, time until vrefdac and vcm stay within 1 % of their final values
tran 5n 8u
let dac_end = v(vrefdac)[length(v(vrefdac)) - 1]
let cm_end = v(vcm)[length(v(vcm)) - 1]
let dac_err = abs(v(vrefdac) / dac_end - 1)
let cm_err = abs(v(vcm) / cm_end - 1)
let t_dac = (vecmax(time * (dac_err gt 0.01)) - 100e-9) * 1e6
let t_cm = (vecmax(time * (cm_err gt 0.01)) - 100e-9) * 1e6
echo "vrefdac_settle_us = $&t_dac"
echo "vcm_settle_us = $&t_cm"
* bench CPU time, for the budget of CI
shell sh $ROOT/benches/cpu_minutes.sh
.endc

.end
