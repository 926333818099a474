* behavioural bias, regulator, references and output buffer
.subckt beh_bias_bm vdd vss en ib_vco ib_cml ib_buf ib_ldo ib_ref icp_ref
ben enable vss v={0.5+0.5*tanh(15*(v(en)/v(vdd)-0.5))}
bvco vdd ib_vco i={50u*v(enable)}
bcml vdd ib_cml i={50u*v(enable)}
bbuf vdd ib_buf i={50u*v(enable)}
bldo vdd ib_ldo i={10u*v(enable)}
bref vdd ib_ref i={10u*v(enable)}
bicp vdd icp_ref i={50u*v(enable)}
.ends beh_bias_bm

.subckt beh_ldo vdd vss en ib vout
rib ib vss 50k
bout drive vss v={1.0*(0.5+0.5*tanh(15*(v(en)/v(vdd)-0.5)))}
rout drive vout 0.5
cout vout vss 1n
.ends beh_ldo

.subckt beh_vref vdd vss en ib vrefdac vcm vvar vth
rib ib vss 50k
benable enable vss v={0.5+0.5*tanh(15*(v(en)/v(vdd)-0.5))}
bdac dac_drive vss v={1.0*v(enable)}
rdac dac_drive vrefdac 5
bcm cm_drive vss v={0.6*v(enable)}
rcm cm_drive vcm 200
ccm vcm vss 10p
bth th_drive vss v={0.6*v(enable)}
rth th_drive vth 1k
cth vth vss 15p
bvar var_drive vss v={1.0*v(enable)}
rvar var_drive vvar 10k
.ends beh_vref

.subckt beh_outbuf in_p in_n out_p out_n vdd vss ib
rib ib vss 10k
rload_p vdd out_p 50
rload_n vdd out_n 50
.ends beh_outbuf
