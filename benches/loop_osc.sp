loop bench: oscillator point with the loop's own bias, regulator, references, DAC and loads
.include @HEADER@
.include @NETLIST@
.include @ROOT@/models/coil_pi.spice

vdd vdd 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k

* band and DAC code from the logic's levels through a cell's output resistance
vb3 b3x 0 {@B3@*vdd}
vb2 b2x 0 {@B2@*vdd}
vb1 b1x 0 {@B1@*vdd}
vb0 b0x 0 {@B0@*vdd}
rb3 b3x b3 1k
rb2 b2x b2 1k
rb1 b1x b1 1k
rb0 b0x b0 1k
vd7 d7x 0 {@D7@*vdd}
vd6 d6x 0 {@D6@*vdd}
vd5 d5x 0 {@D5@*vdd}
vd4 d4x 0 {@D4@*vdd}
vd3 d3x 0 {@D3@*vdd}
vd2 d2x 0 {@D2@*vdd}
vd1 d1x 0 {@D1@*vdd}
vd0 d0x 0 {@D0@*vdd}
rd7 d7x d7 1k
rd6 d6x d6 1k
rd5 d5x d5 1k
rd4 d4x d4 1k
rd3 d3x d3 1k
rd2 d2x d2 1k
rd1 d1x d1 1k
rd0 d0x d0 1k

xbias vdd 0 en ib_vco ib_cml ib_buf ib_ldo ib_ref icp_ref bias_bm
xldo vdd 0 en ib_ldo vreg ldo
xref vdd 0 en ib_ref vrefdac vcm vvar vth vref
xdac d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vfine vdd 0 dac_r2r
xvco tank_p tank_n 0 b3 b2 b1 b0 vfine vprop vvar ib_vco en vco
xcoil tank_p tank_n vreg 0 coil_pi
xbuf tank_p tank_n out_p out_n vdd 0 ib_buf outbuf
rload out_p out_n 100
xdiv1 tank_p tank_n vdd 0 div1 mod1 vreg vdd 0 ib_cml cml23
cdiv1 div1 0 6f
cmod1 mod1 0 20f

* the pump's reference current lands in a diode as in cp_tdc
xmcp icp_ref icp_ref 0 0 sg13_lv_nmos w=4u l=1u ng=2

* proportional node at V_cm plus an offset, into the loop filter
ecm vcmx 0 vcm 0 1
vpoff vcmx vpx {@VPROP_OFFSET@}
xrc vpx vcm vprop 0 prop_rc

* DC hold on vfine at the DAC's own level
* The varactors rectify part of the tank swing into vfine, and through the DAC's output resistance
* that offset drains over about 150 ns. The branch holds the operating point's level while its
* 100 nH leaves the ripple to the DAC.
vhold vhold 0 0.5
lhold vhold vhold_l 100n
rhold vhold_l vfine 500

* test current for the DAC's output resistance
itest vfine 0 0

* oscillator start: a 0.6 pC differential charge, which leaves every DC charge in place
ikick tank_n tank_p pulse(0 20m 0 10p 10p 20p 1)
.control
alter rhold = 1e12
op
let hold_level = v(vfine)
set hold = $&hold_level
alter itest dc = 1e-6
op
let dac_rout = ($hold - v(vfine))/1e-6
echo "dac_rout_ohm $&dac_rout"
alter itest dc = 0
alter vhold dc = $hold
alter rhold = 500
destroy $curplot
tran 4.6p @TSTOP@ 0 4.6p
write osc.raw v(tank_p) v(tank_n) v(vfine) v(vprop) v(vreg) v(vcm) i(vhold)
.endc
.end
