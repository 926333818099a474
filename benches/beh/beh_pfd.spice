* beh_pfd: tristate phase detector, rising edges set up or dn, both together reset after a delay
.subckt beh_pfd ref div up upb dn dnb vdd vss

cref ref vss 3f
cdiv div vss 3f

* delayed inputs, about 40 ps
bref_late ref_late_drive vss v={v(vdd)*(0.5+0.5*tanh(15*(v(ref)/v(vdd)-0.5)))}
rref_late ref_late_drive ref_late 10k
cref_late ref_late vss 6f
bdiv_late div_late_drive vss v={v(vdd)*(0.5+0.5*tanh(15*(v(div)/v(vdd)-0.5)))}
rdiv_late div_late_drive div_late 10k
cdiv_late div_late vss 6f

* state nodes, set by the short window after a rising edge, held by weak positive feedback
* Set and reset have a 5 ps time constant on 10 fF, the hold path 200 ps. A reset held for the
* first 100 ps clears both states, which the operating point would otherwise leave to chance
* when ref or div sits high.
bset_up vss state_up i={2m*(0.5+0.5*tanh(15*(v(ref)/v(vdd)-0.5)))*(0.5-0.5*tanh(15*(v(ref_late)/v(vdd)-0.5)))*(v(vdd)-v(state_up))
+ - 2m*(0.5+0.5*tanh(15*(v(reset)/v(vdd)-0.5)) + 0.5-0.5*tanh((time-100p)/10p))*v(state_up)
+ + 50u*(v(vdd)*(0.5+0.5*tanh(15*(v(state_up)/v(vdd)-0.5))) - v(state_up))}
cstate_up state_up vss 10f
bset_dn vss state_dn i={2m*(0.5+0.5*tanh(15*(v(div)/v(vdd)-0.5)))*(0.5-0.5*tanh(15*(v(div_late)/v(vdd)-0.5)))*(v(vdd)-v(state_dn))
+ - 2m*(0.5+0.5*tanh(15*(v(reset)/v(vdd)-0.5)) + 0.5-0.5*tanh((time-100p)/10p))*v(state_dn)
+ + 50u*(v(vdd)*(0.5+0.5*tanh(15*(v(state_dn)/v(vdd)-0.5))) - v(state_dn))}
cstate_dn state_dn vss 10f

* reset after three 50 ps stages
breset1 reset1_drive vss v={v(vdd)*(0.5+0.5*tanh(15*(v(state_up)/v(vdd)-0.5)))*(0.5+0.5*tanh(15*(v(state_dn)/v(vdd)-0.5)))}
rreset1 reset1_drive reset1 10k
creset1 reset1 vss 5f
breset2 reset2_drive vss v={v(vdd)*(0.5+0.5*tanh(15*(v(reset1)/v(vdd)-0.5)))}
rreset2 reset2_drive reset2 10k
creset2 reset2 vss 5f
breset3 reset3_drive vss v={v(vdd)*(0.5+0.5*tanh(15*(v(reset2)/v(vdd)-0.5)))}
rreset3 reset3_drive reset 10k
creset3 reset vss 5f

* outputs
bup up_drive vss v={v(vdd)*(0.5+0.5*tanh(15*(v(state_up)/v(vdd)-0.5)))}
bupb upb_drive vss v={v(vdd)*(0.5-0.5*tanh(15*(v(state_up)/v(vdd)-0.5)))}
bdn dn_drive vss v={v(vdd)*(0.5+0.5*tanh(15*(v(state_dn)/v(vdd)-0.5)))}
bdnb dnb_drive vss v={v(vdd)*(0.5-0.5*tanh(15*(v(state_dn)/v(vdd)-0.5)))}
rup up_drive up 1k
rupb upb_drive upb 1k
rdn dn_drive dn 1k
rdnb dnb_drive dnb 1k
.ends beh_pfd
