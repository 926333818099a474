model bench: DAC step from code 64 to 192 into the oscillator's fine varactor, oscillator off
.include @HEADER@
.include @NETLIST@
.include @ROOT@/models/coil_pi.spice

vdd vdd 0 {vdd}
vreg vreg 0 @VREG@
vvar vvar 0 @VVAR@
vrefdac vrefdac 0 @VREFDAC@
vprop vprop 0 @VCM@
ivco 0 ib_vco @IB_VCO@

* code 64, and d7 rises at 5 ns; every bit from logic levels through 1 kohm
vhigh hx 0 {vdd}
vd7 d7x 0 pwl(0 0 5n 0 5.05n {vdd})
rd7 d7x d7 1k
rd6 hx d6 1k
rd5 0 d5 1k
rd4 0 d4 1k
rd3 0 d3 1k
rd2 0 d2 1k
rd1 0 d1 1k
rd0 0 d0 1k
rb3 hx b3 1k
rb2 0 b2 1k
rb1 0 b1 1k
rb0 0 b0 1k

xdac d7 d6 d5 d4 d3 d2 d1 d0 vrefdac vfine vdd 0 dac_r2r
cw_vfine vfine 0 24f
* the oscillator's load on vfine and vprop: the transistor oscillator, or the settling runs' pin loads
@OSC_LOAD@

.control
tran 0.5n @TSTOP@ 0 0.5n
write dac.raw v(vfine)
.endc
.end
