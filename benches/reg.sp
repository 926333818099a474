jurachirp regulator bench: ldo with bias_bm and the oscillator and CML load

.include ../circuits/bias_bm.spice
.include ../circuits/ldo.spice

* supply with the AC source for the rejection figure
Vdd vdd 0 dc {vdd} ac 1
Ven enr 0 dc {vdd} pulse(0 {vdd} 100n 50p 50p 1 2)
Ren enr en 1k

* bias and the diode loads of the other blocks
Xbias vdd 0 en ibvco ibcml ibbuf ibldo ibref icpref bias_bm
XDvco ibvco ibvco 0 0 sg13_lv_nmos w=2u l=1u ng=1
XDcml ibcml ibcml 0 0 sg13_lv_nmos w=2u l=1u ng=1
XDbuf ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=1u ng=1
XDref ibref ibref 0 0 sg13_lv_nmos w=2u l=1u ng=1
XDcp icpref icpref 0 0 sg13_lv_nmos w=2u l=1u ng=1

* regulator, its supply current through a zero-volt meter
Vmeter vdd vddreg 0
Xreg vddreg 0 en ibldo vreg ldo

* oscillator core and CML cell as resistors that draw the load current
Rload vreg 0 182
Cload vreg 0 10p

.control
set noaskquit

* output at full load, 7 mA
alter Rload = 143
op
let vout_full = v(vreg)
echo "vout_v = $&vout_full"

* quiescent current at the real load, 5.5 mA
alter Rload = 182
op
let iq = (i(Vmeter) - v(vreg)/182) * 1000
echo "iq_ma = $&iq"

* supply rejection at 1 MHz
ac dec 20 1e4 1e8
let rejection = -db(v(vreg))
let psrr = rejection[40]
echo "psrr_1mhz_db = $&psrr"

* output noise
noise v(vreg) Vdd dec 20 1e4 1e7
setplot previous
let onoise = onoise_spectrum * 1e9
let n100k = onoise[20]
let n1m = onoise[40]
echo "noise_100khz_nv = $&n100k"
echo "noise_1mhz_nv = $&n1m"

* start-up from en
tran 2n 6u
let vend = v(vreg)[length(v(vreg)) - 1]
let above = v(vreg) gt 0.95 * vend
let startup = (vecmin(time * above + 1 - above) - 100e-9) * 1e6
echo "startup_us = $&startup"
* bench CPU time, for the budget of CI
shell sh $ROOT/benches/cpu_minutes.sh
.endc

.end
