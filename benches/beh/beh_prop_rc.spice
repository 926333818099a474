* beh_prop_rc: R_p to vcm, C_p, and the ripple pole towards the varactor
.subckt beh_prop_rc vp vcm vprop vss
rp vp vcm 2.5k
cp vp vss 16p
rripple vp vprop 5k
cripple vprop vss 1p
.ends beh_prop_rc
