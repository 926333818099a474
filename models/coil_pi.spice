* coil_pi: differential coil, 1.5 nH between p and n, centre tap ct
.subckt coil_pi p n ct vss

* halves of 0.75 nH, 2.03 ohm each for Q = 10 at 4.3 GHz
lp p mp 0.75n
rp mp ct 2.03
ln n mn 0.75n
rn mn ct 2.03

* winding and underpass capacitance to substrate
cp p vss 30f
cn n vss 30f
cct ct vss 10f
.ends coil_pi
