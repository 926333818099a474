model bench: loop filter with the proportional varactor, small-signal admittances, oscillator off
.include @HEADER@
.include @NETLIST@
.include @ROOT@/models/coil_pi.spice

vdd vdd 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k
vreg vreg 0 @VREG@
vvar vvar 0 @VVAR@
vfine vfine 0 0.5
ivco 0 ib_vco @IB_VCO@
vhigh hx 0 {vdd}
rb3 hx b3 1k
rb2 0 b2 1k
rb1 0 b1 1k
rb0 0 b0 1k

* R_p returns through the vref cell, so its output impedance is part of the fit
xbias vdd 0 en ib_vco_s ib_cml ib_buf ib_ldo ib_ref icp_ref bias_bm
xdvco ib_vco_s ib_vco_s 0 0 sg13_lv_nmos w=4u l=0.3u ng=1
xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.3u ng=1
xdldo ib_ldo ib_ldo 0 0 sg13_lv_nmos w=4u l=1u ng=1
xdcp icp_ref icp_ref 0 0 sg13_lv_nmos w=4u l=1u ng=2
xref vdd 0 en ib_ref vrefdac vcm vref_vvar vth vref
rladder vrefdac 0 10k
cw_vcm vcm 0 20f

xrc vp vcm vprop 0 prop_rc
cw_vp vp 0 10f
cw_vprop vprop 0 16f
* the oscillator's load on vfine and vprop: the transistor oscillator, or the settling runs' pin loads
@OSC_LOAD@

* test currents into vp and vprop
ivp 0 vp dc 0 ac 1
ivprop 0 vprop dc 0 ac 0

.control
op
let vp_level = v(vp)
let vcm_level = v(vcm)
echo "fit_vp_level = $&vp_level"
echo "fit_vcm_level = $&vcm_level"
destroy $curplot

* from vp: impedance at 1 kHz and at 5 MHz, and the ripple filter's transfer at 5 MHz
ac lin 1 1e3 1e3
let z_low = real(v(vp))
echo "fit_zvp_low = $&z_low"
destroy $curplot
ac lin 1 5e6 5e6
let y = 1/v(vp)
let hinv = v(vp)/v(vprop)
let y_re = real(y)
let y_im = imag(y)
let h_re = real(hinv)
let h_im = imag(hinv)
echo "fit_yvp_re = $&y_re"
echo "fit_yvp_im = $&y_im"
echo "fit_hinv_re = $&h_re"
echo "fit_hinv_im = $&h_im"
destroy $curplot

* from vprop: the resistance to vcm at 1 kHz
alter ivp ac = 0
alter ivprop ac = 1
ac lin 1 1e3 1e3
let zr = real(v(vprop))
echo "fit_zvprop_low = $&zr"
.endc
.end
