model bench: oscillator in one band at several DAC codes, with its loads and the corner's bias levels
.include @HEADER@
.include @NETLIST@
.include @ROOT@/models/coil_pi.spice

* supplies and references at the levels that bias and references hold at this corner
vdd vdd 0 {vdd}
vvar vvar 0 @VVAR@
vrefdac vrefdac 0 @VREFDAC@
vcm vcm 0 @VCM@
ven enx 0 {vdd}
ren enx en 1k

* The regulator stays a transistor block, because the tank's common mode swings on its output
* and that moves the frequency by about 11 MHz against an ideal source.
ven_ldo enlx 0 {vdd}
ren_ldo enlx en_ldo 1k
xldo vdd 0 en_ldo ib_ldo vreg ldo

* bias currents into the cells' reference diodes
iib_ldo 0 ib_ldo @IB_LDO@
ivco 0 ib_vco @IB_VCO@
ibuf 0 ib_buf @IB_BUF@
icml 0 ib_cml @IB_CML@

* band at logic levels through a cell's output resistance, and the DAC code set for each run below
vb3 b3x 0 {@B3@*vdd}
vb2 b2x 0 {@B2@*vdd}
vb1 b1x 0 {@B1@*vdd}
vb0 b0x 0 {@B0@*vdd}
rb3 b3x b3 1k
rb2 b2x b2 1k
rb1 b1x b1 1k
rb0 b0x b0 1k
vd7 d7x 0 0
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

* oscillator, coil, buffer, first divider cell, DAC and loop filter
xdac d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vfine vdd 0 dac_r2r
xvco tank_p tank_n 0 b3 b2 b1 b0 vfine vprop vvar ib_vco en vco
xcoil tank_p tank_n vreg 0 coil_pi
xbuf tank_p tank_n out_p out_n vdd 0 ib_buf outbuf
rload out_p out_n 100
xdiv1 tank_p tank_n vdd 0 div1 mod1 vreg vdd 0 ib_cml cml23
cdiv1 div1 0 6f
cmod1 mod1 0 20f

* proportional node at V_cm plus an offset, into the loop filter
vpoff vcm vpx @VPROP_OFFSET@
xrc vpx vcm vprop 0 prop_rc
cw_vprop vprop 0 16f
cw_vfine vfine 0 24f

* DC hold on vfine at the DAC's static level for each code
* The varactors rectify part of the tank swing into vfine, which would drain through the DAC's
* output resistance over about 150 ns. The branch holds the static level while its 100 nH leaves
* the ripple to the DAC.
vhold vhold 0 0.5
lhold vhold vhold_l 100n
rhold vhold_l vfine 500

* oscillator start, a 0.6 pC differential charge
ikick tank_n tank_p pulse(0 20m 0 10p 10p 20p 1)
.options method=trap
.control
@RUNS@
.endc
.end
