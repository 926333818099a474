* dac_r2r: 8-bit R-2R fine DAC with a two-pole output filter

* one switched 2R leg
.subckt dac_r2r_leg d leg vref vdd vss
* predriver, inverts so that the switch is non-inverting
XNpre drive d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPpre drive d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* switch from vref, about 180 ohm either way at tt
XNsw leg drive vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XPsw leg drive vref vref sg13_lv_pmos w=14u l=0.13u ng=4
.ends dac_r2r_leg

.subckt dac_r2r d7 d6 d5 d4 d3 d2 d1 d0 vref vfine vdd vss
* switches
Xleg0 d0 leg0 vref vdd vss dac_r2r_leg
Xleg1 d1 leg1 vref vdd vss dac_r2r_leg
Xleg2 d2 leg2 vref vdd vss dac_r2r_leg
Xleg3 d3 leg3 vref vdd vss dac_r2r_leg
Xleg4 d4 leg4 vref vdd vss dac_r2r_leg
Xleg5 d5 leg5 vref vdd vss dac_r2r_leg
Xleg6 d6 leg6 vref vdd vss dac_r2r_leg
Xleg7 d7 leg7 vref vdd vss dac_r2r_leg

* termination, dummy switch matches the legs
XNterm legt vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XRt1 legt midt vss rppd w=2u l=77u b=0
XRt2 midt node0 vss rppd w=2u l=77u b=0

* 2R legs, two 10k units each
* Units are 2 um wide and 77 um long. The rppd mismatch sets the step at code 128 across mismatch
* samples, and four times the area of a 1 um unit halves its spread.
XR0a leg0 mid0 vss rppd w=2u l=77u b=0
XR0b mid0 node0 vss rppd w=2u l=77u b=0
XR1a leg1 mid1 vss rppd w=2u l=77u b=0
XR1b mid1 node1 vss rppd w=2u l=77u b=0
XR2a leg2 mid2 vss rppd w=2u l=77u b=0
XR2b mid2 node2 vss rppd w=2u l=77u b=0
XR3a leg3 mid3 vss rppd w=2u l=77u b=0
XR3b mid3 node3 vss rppd w=2u l=77u b=0
XR4a leg4 mid4 vss rppd w=2u l=77u b=0
XR4b mid4 node4 vss rppd w=2u l=77u b=0
XR5a leg5 mid5 vss rppd w=2u l=77u b=0
XR5b mid5 node5 vss rppd w=2u l=77u b=0
XR6a leg6 mid6 vss rppd w=2u l=77u b=0
XR6b mid6 node6 vss rppd w=2u l=77u b=0
XR7a leg7 mid7 vss rppd w=2u l=77u b=0
XR7b mid7 node7 vss rppd w=2u l=77u b=0

* rungs
* Each rung is 0.695 um longer than a unit (about 90 ohm, half a switch) so that the ladder
* stays binary with the switch in every leg. Without it the DNL at code 128 is 0.7 LSB. The step at
* code 128 moves by about 0.01 LSB for every 0.01 um of rung.
XRr0 node0 node1 vss rppd w=2u l=77.695u b=0
XRr1 node1 node2 vss rppd w=2u l=77.695u b=0
XRr2 node2 node3 vss rppd w=2u l=77.695u b=0
XRr3 node3 node4 vss rppd w=2u l=77.695u b=0
XRr4 node4 node5 vss rppd w=2u l=77.695u b=0
XRr5 node5 node6 vss rppd w=2u l=77.695u b=0
XRr6 node6 node7 vss rppd w=2u l=77.695u b=0

* output filter, about 1.2 pF on the 10k ladder, then 20k into 0.5 pF plus the varactor node
* C1 is 3 % smaller than it was with 1 um units, to make up for the larger units' own capacitance.
* That holds the two poles at 3.17 and 9.95 MHz at tt.
XC1 node7 vss cap_cmim w=27.85u l=27.85u
XRf1 node7 midf vss rppd w=1u l=38.6u b=0
XRf2 midf vfine vss rppd w=1u l=38.6u b=0
XC2 vfine vss cap_cmim w=18.3u l=18.3u

* vref decoupling, 2 pF, takes the switch gate kick
XCdec vref vss cap_cmim w=36.5u l=36.5u
.ends dac_r2r
