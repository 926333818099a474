model bench: start of bias, regulator and references from en, with the blocks' loads
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
ven enx 0 pwl(0 0 @TEN@ 0 {@TEN@ + 50p} {vdd})
ren enx en 1k

* bias into the receiving diodes, the oscillator's through a meter
xbias vdd 0 en ib_vco ib_cml ib_buf ib_ldo ib_ref icp_ref bias_bm
vmvco ib_vco dvco 0
vmcp icp_ref dcp 0
xdvco dvco dvco 0 0 sg13_lv_nmos w=4u l=0.3u ng=1
xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.3u ng=1
xdcp dcp dcp 0 0 sg13_lv_nmos w=4u l=1u ng=2

* regulator with the oscillator core and CML cell as a resistor at 5.5 mA
xldo vdd 0 en ib_ldo vreg ldo
rload vreg 0 182
cload vreg 0 10p

* references with the DAC ladder's load
xref vdd 0 en ib_ref vrefdac vcm vvar vth vref
rladder vrefdac 0 10k

* Gear, because trap rings on the diode meters' currents from one point to the next.
.options method=gear
.control
tran 5n @TSTOP@ 0 5n
write start.raw i(vmvco) i(vmcp) v(vreg) v(vcm) v(vrefdac)
.endc
.end
