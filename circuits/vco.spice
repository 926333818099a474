* vco: NMOS cross-coupled core, band bank and two AC-coupled varactor pairs
.subckt vco tank_p tank_n vss band3 band2 band1 band0 vfine vprop vvar ib en

* core pair
XMcp tank_p tank_n tail vss sg13_lv_nmos w=40u l=0.13u ng=10
XMcn tank_n tank_p tail vss sg13_lv_nmos w=40u l=0.13u ng=10

* tail, 70 x the 50 uA reference
XMen tail en tail_d vss sg13_lv_nmos w=100u l=0.13u ng=20
XMtail tail_d ib vss vss sg13_lv_nmos w=280u l=0.3u ng=70
XMref ib ib vss vss sg13_lv_nmos w=4u l=0.3u ng=1

* band bank, binary
* The switch gates sit at vvar and the band bit biases the switch nodes: a low bit pulls them to
* vss and turns the switch on, a high bit lifts them to 1.2 V and turns it off, so a rising code
* removes capacitance without an inverter in this cell.
XRsg vvar sw_gate vss rppd w=0.5u l=40u b=0
XC0p tank_p s0p cap_cmim w=5u l=5u
XC0n tank_n s0n cap_cmim w=5u l=5u
XMs0 s0p sw_gate s0n vss sg13_lv_nmos w=6u l=0.13u ng=2
XR0p band0 s0p vss rppd w=0.5u l=76u b=0
XR0n band0 s0n vss rppd w=0.5u l=76u b=0
XC1p tank_p s1p cap_cmim w=10u l=5u
XC1n tank_n s1n cap_cmim w=10u l=5u
XMs1 s1p sw_gate s1n vss sg13_lv_nmos w=12u l=0.13u ng=4
XR1p band1 s1p vss rppd w=0.5u l=76u b=0
XR1n band1 s1n vss rppd w=0.5u l=76u b=0
XC2p tank_p s2p cap_cmim w=10u l=10u
XC2n tank_n s2n cap_cmim w=10u l=10u
XMs2 s2p sw_gate s2n vss sg13_lv_nmos w=24u l=0.13u ng=8
XR2p band2 s2p vss rppd w=0.5u l=76u b=0
XR2n band2 s2n vss rppd w=0.5u l=76u b=0
XC3p tank_p s3p cap_cmim w=20u l=10u
XC3n tank_n s3n cap_cmim w=20u l=10u
XMs3 s3p sw_gate s3n vss sg13_lv_nmos w=48u l=0.13u ng=16
XR3p band3 s3p vss rppd w=0.5u l=76u b=0
XR3n band3 s3n vss rppd w=0.5u l=76u b=0

* fine varactor
XCfp tank_p gfp cap_cmim w=26u l=26u
XCfn tank_n gfn cap_cmim w=26u l=26u
XMfp vfine gfp vfine vss sg13_lv_nmos w=10u l=0.2u ng=4 m=16 rfmode=1
XMfn vfine gfn vfine vss sg13_lv_nmos w=10u l=0.2u ng=4 m=16 rfmode=1
XRfp vvar gfp vss rppd w=0.5u l=76u b=0
XRfn vvar gfn vss rppd w=0.5u l=76u b=0

* proportional varactor
XCpp tank_p gpp cap_cmim w=18u l=18u
XCpn tank_n gpn cap_cmim w=18u l=18u
XMpp vprop gpp vprop vss sg13_lv_nmos w=10u l=0.2u ng=4 m=8 rfmode=1
XMpn vprop gpn vprop vss sg13_lv_nmos w=10u l=0.2u ng=4 m=8 rfmode=1
XRpp vvar gpp vss rppd w=0.5u l=76u b=0
XRpn vvar gpn vss rppd w=0.5u l=76u b=0

* fixed tank capacitance
XCfix tank_p tank_n cap_cmim w=18u l=18u

* tank routing to the coil, divider and buffer, about 150 um a side
cw_tank_p tank_p vss 30f
cw_tank_n tank_n vss 30f
.ends vco
