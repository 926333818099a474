* beh_dac_r2r: ideal 8-bit DAC with the ladder's 10 kohm source and the two-pole output filter
.subckt beh_dac_r2r d7 d6 d5 d4 d3 d2 d1 d0 vref vfine vdd vss
* pin loads
cd7 d7 vss 5f
cd6 d6 vss 5f
cd5 d5 vss 5f
cd4 d4 vss 5f
cd3 d3 vss 5f
cd2 d2 vss 5f
cd1 d1 vss 5f
cd0 d0 vss 5f
rladder vref vss 10k

* Each bit weighs its pin voltage linearly, as a switch does between its rails.
bladder ladder vss v={v(vref)*(128*v(d7) + 64*v(d6) + 32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0))/(256*v(vdd))}
rout ladder filter 10k
cfilter filter vss 1.2p
rfilter filter vfine 20k
cfine vfine vss 0.5p
.ends beh_dac_r2r
