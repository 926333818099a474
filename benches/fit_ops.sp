model bench: operating point of bias, regulator and references with the oscillator's loads
.include @HEADER@
.include @NETLIST@
.include @ROOT@/models/coil_pi.spice

vdd vdd 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k

* band 8 and code 128 from logic levels, the code set again below for each static level
vhigh hx 0 {vdd}
rb3 hx b3 1k
rb2 0 b2 1k
rb1 0 b1 1k
rb0 0 b0 1k
vd7 d7x 0 {vdd}
vd6 d6x 0 0
vd5 d5x 0 0
vd4 d4x 0 0
vd3 d3x 0 0
vd2 d2x 0 0
vd1 d1x 0 0
vd0 d0x 0 0
rd7 d7x d7 1k
rd6 d6x d6 1k
rd5 d5x d5 1k
rd4 d4x d4 1k
rd3 d3x d3 1k
rd2 d2x d2 1k
rd1 d1x d1 1k
rd0 d0x d0 1k

* bias with a meter on each current that the oscillator bench feeds from a source
xbias vdd 0 en ib_vco_s ib_cml_s ib_buf_s ib_ldo_s ib_ref icp_ref_s bias_bm
vmvco ib_vco_s ib_vco 0
vmcml ib_cml_s ib_cml 0
vmbuf ib_buf_s ib_buf 0
vmcp icp_ref_s icp_ref 0
vmldo ib_ldo_s ib_ldo 0
xldo vdd 0 en ib_ldo vreg ldo
xref vdd 0 en ib_ref vrefdac vcm vvar vth vref
xmcp icp_ref icp_ref 0 0 sg13_lv_nmos w=4u l=1u ng=2

* oscillator and its loads
xdac d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vfine vdd 0 dac_r2r
xvco tank_p tank_n 0 b3 b2 b1 b0 vfine vprop vvar ib_vco en vco
xcoil tank_p tank_n vreg 0 coil_pi
xbuf tank_p tank_n out_p out_n vdd 0 ib_buf outbuf
rload out_p out_n 100
xdiv1 tank_p tank_n vdd 0 div1 mod1 vreg vdd 0 ib_cml cml23
xrc vcm vcm vprop 0 prop_rc

.control
op
let ib_vco = i(vmvco)
let ib_cml = i(vmcml)
let ib_buf = i(vmbuf)
let icp_ref = i(vmcp)
let ib_ldo = i(vmldo)
let vreg_level = v(vreg)
let vcm_level = v(vcm)
let vvar_level = v(vvar)
let vrefdac_level = v(vrefdac)
echo "fit_ib_vco = $&ib_vco"
echo "fit_ib_cml = $&ib_cml"
echo "fit_ib_buf = $&ib_buf"
echo "fit_icp_ref = $&icp_ref"
echo "fit_ib_ldo = $&ib_ldo"
echo "fit_vreg = $&vreg_level"
echo "fit_vcm = $&vcm_level"
echo "fit_vvar = $&vvar_level"
echo "fit_vrefdac = $&vrefdac_level"

* static DAC output at each code of the oscillator table
@VFINE_OPS@
.endc
.end
