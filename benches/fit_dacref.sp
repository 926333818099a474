model bench: DAC reference impedance with the ladder at code 128, and the ladder's current at every code
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k

* bias into diode loads, and the references
xbias vdd 0 en ib_vco ib_cml ib_buf ib_ldo ib_ref icp_ref bias_bm
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdldo ib_ldo ib_ldo 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcp icp_ref icp_ref 0 0 sg13_lv_nmos w=4u l=1u ng=2
xref vdd 0 en ib_ref vrefdac vcm vvar vth vref
cw_vcm vcm 0 20f
cw_vth vth 0 20f
cw_vrefdac vrefdac 0 16f

* test current into the reference
iac 0 vrefdac dc 0 ac 1

* code bits from logic levels through 1 kohm
vcode code 0 dc 128
bb0 a0 0 v={vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
bb1 a1 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bb2 a2 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bb3 a3 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bb4 a4 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bb5 a5 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bb6 a6 0 v={vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
bb7 a7 0 v={vdd}*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))
rd0 a0 d0 1k
rd1 a1 d1 1k
rd2 a2 d2 1k
rd3 a3 d3 1k
rd4 a4 d4 1k
rd5 a5 d5 1k
rd6 a6 d6 1k
rd7 a7 d7 1k

* the ladder on its reference, and a copy on a fixed source at the reference's level for its current
xdac d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vfine vdd 0 dac_r2r
cw_vfine vfine 0 24f
vladder vfixed 0 @VREFDAC@
xcopy d7 d6 d5 d4 d3 d2 d1 d0 vfixed vfine_copy vdd 0 dac_r2r
cw_copy vfine_copy 0 24f

.control
op
let level = v(vrefdac)
echo "fit_dacref_level = $&level"
destroy $curplot
@AC_RUNS@
dc vcode 0 255 1
write current.raw i(vladder)
.endc
.end
