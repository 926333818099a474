* beh_refbuf: reference receiver, sine in, 50 ps edges out
* The input is compared with 10 mV, so that clk_ref is low when the sine starts at 0 V.
.subckt beh_refbuf ref_in clk_ref vdd vss
cin ref_in vss 0.2p
bsquare square vss v={v(vdd)*(0.5+0.5*tanh((v(ref_in)-10m)/5m))}
rsquare square clk_ref 500
.ends beh_refbuf
