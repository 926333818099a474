* outbuf: CML pair on the tank into a 100 ohm differential load
.subckt outbuf in_p in_n out_p out_n vdd vss ib

* input pair, small to spare the tank
XMip out_n in_p tail vss sg13_lv_nmos w=24u l=0.13u ng=8
XMin out_p in_n tail vss sg13_lv_nmos w=24u l=0.13u ng=8

* loads, about 100 ohm
XRlp vdd out_p vss rppd w=4u l=1.5u b=0
XRln vdd out_n vss rppd w=4u l=1.5u b=0

* tail, 136 x the 50 uA reference; the tail runs at a lower Vds than its reference
XMtail tail ib vss vss sg13_lv_nmos w=544u l=0.3u ng=136
XMref ib ib vss vss sg13_lv_nmos w=4u l=0.3u ng=1
.ends outbuf
