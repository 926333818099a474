* vco: NMOS cross-coupled core, band bank and two AC-coupled varactor pairs
.subckt vco tank_p tank_n vss band3 band2 band1 band0 vfine vprop vvar ib en

* core pair, wide for a small Vgs under the 1.0 V centre tap
XMcp tank_p tank_n tail vss sg13_lv_nmos w=40u l=0.13u ng=10
XMcn tank_n tank_p tail vss sg13_lv_nmos w=40u l=0.13u ng=10

* enable switch, wide for a drop of about 40 mV
XMen tail en tail_d vss sg13_lv_nmos w=100u l=0.13u ng=20

* tail, 82 x the 50 uA reference
XMtail tail_d ib vss vss sg13_lv_nmos w=328u l=0.3u ng=82
XMref ib ib vss vss sg13_lv_nmos w=4u l=0.3u ng=1

* band bank, binary in capacitance step
* The switch gates sit at vvar and the band bit biases the switch nodes: a low bit pulls them to
* vss and turns the switch on, a high bit lifts them to 1.2 V and turns it off, so a rising code
* removes capacitance without an inverter in this cell. Every switch node carries the same bias
* resistor parasitic, which weighs most on the LSB, so the upper bits' capacitors are trimmed
* below 2, 4 and 8 units to keep the steps binary.

* switch gate feed, and the gate line along the bank (about 100 um)
XRsg vvar sw_gate vss rppd w=0.5u l=40u b=0
cw_sw_gate sw_gate vss 20f

* bit 0, switch Q about 12 at 4.3 GHz
XC0p tank_p s0p cap_cmim w=4.2u l=4.2u
XC0n tank_n s0n cap_cmim w=4.2u l=4.2u
XMs0 s0p sw_gate s0n vss sg13_lv_nmos w=4u l=0.13u ng=2

* bit 1
XC1p tank_p s1p cap_cmim w=7.98u l=4.2u
XC1n tank_n s1n cap_cmim w=7.98u l=4.2u
XMs1 s1p sw_gate s1n vss sg13_lv_nmos w=8u l=0.13u ng=4

* bit 2
XC2p tank_p s2p cap_cmim w=15.5u l=4.2u
XC2n tank_n s2n cap_cmim w=15.5u l=4.2u
XMs2 s2p sw_gate s2n vss sg13_lv_nmos w=16u l=0.13u ng=8

* bit 3
XC3p tank_p s3p cap_cmim w=30.53u l=4.2u
XC3n tank_n s3n cap_cmim w=30.53u l=4.2u
XMs3 s3p sw_gate s3n vss sg13_lv_nmos w=32u l=0.13u ng=16

* switch node bias, 40 kOhm so that the off nodes cost about 1 % of the tank's loss
XR0p band0 s0p vss rppd w=0.5u l=76u b=0
XR0n band0 s0n vss rppd w=0.5u l=76u b=0
XR1p band1 s1p vss rppd w=0.5u l=76u b=0
XR1n band1 s1n vss rppd w=0.5u l=76u b=0
XR2p band2 s2p vss rppd w=0.5u l=76u b=0
XR2n band2 s2n vss rppd w=0.5u l=76u b=0
XR3p band3 s3p vss rppd w=0.5u l=76u b=0
XR3n band3 s3n vss rppd w=0.5u l=76u b=0

* fine varactor
* Each side is an array of 10 um RF cells: the kit adds a fixed gate resistance to every
* instance, and one wide device would put all of it in series with the whole capacitance.
XCfp tank_p gfp cap_cmim w=32u l=32u
XCfn tank_n gfn cap_cmim w=32u l=32u
XMfp vfine gfp vfine vss sg13_lv_nmos w=10u l=0.2u ng=4 m=26 rfmode=1
XMfn vfine gfn vfine vss sg13_lv_nmos w=10u l=0.2u ng=4 m=26 rfmode=1

* proportional varactor, sized for about 190 MHz/V at 0.6 V
XCpp tank_p gpp cap_cmim w=24u l=24u
XCpn tank_n gpn cap_cmim w=24u l=24u
XMpp vprop gpp vprop vss sg13_lv_nmos w=10u l=0.2u ng=4 m=9 rfmode=1
XMpn vprop gpn vprop vss sg13_lv_nmos w=10u l=0.2u ng=4 m=9 rfmode=1

* gate lines across the varactor arrays, about 60 um
cw_gfp gfp vss 12f
cw_gfn gfn vss 12f
cw_gpp gpp vss 8f
cw_gpn gpn vss 8f

* varactor gate bias, 10 kOhm for gate time constants of 10 to 20 ns
XRfp vvar gfp vss rppd w=0.5u l=18u b=0
XRfn vvar gfn vss rppd w=0.5u l=18u b=0
XRpp vvar gpp vss rppd w=0.5u l=18u b=0
XRpn vvar gpn vss rppd w=0.5u l=18u b=0

* fixed tank capacitance, centres band 8 at code 128 near 4.30 GHz
XCfix tank_p tank_n cap_cmim w=16.8u l=16.8u

* tank routing to the coil, divider and buffer, about 150 um a side
cw_tank_p tank_p vss 30f
cw_tank_n tank_n vss 30f
.ends vco
