* prop_rc: proportional-path filter, R_p to vcm, C_p, and a ripple pole towards the varactor
.subckt prop_rc vp vcm vprop vss

* R_p 2.5 kohm, same rppd width as R_x in the bias block
XRp vp vcm vss rppd w=2u l=19.08u b=0
* C_p 16 pF
XCp vp vss cap_cmim w=103.2u l=103.2u

* ripple filter, 5 kohm and C_r with the varactor's 0.35 pF put the pole near 10.6 MHz, low enough
* to take the modulator's quantization off vprop and high enough to keep the peaking under 2 dB at slow
XRr vp vprop vss rppd w=2u l=38.4u b=0
* C_r 2.65 pF, 42 um square
XCr vprop vss cap_cmim w=42u l=42u
.ends prop_rc
