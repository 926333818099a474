model bench: cp_tdc integrator capacitance and comparator threshold, pumps idle
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vdd_cp vdd_cp 0 {vdd}

* icp = 4 and both pumps off, from logic levels
vhigh hx 0 {vdd}
ricp2 hx icp2 1k
ricp1 0 icp1 1k
ricp0 0 icp0 1k
rup 0 up 1k
rupb hx upb 1k
rdn 0 dn 1k
rdnb hx dnb 1k

iref vdd icp_ref @ICP_REF@
vcmx vcmx 0 @VCM@
rcm vcmx vcm 1k
ccm vcm 0 10p

* comparator clock, high at the start; the comparator decides on each falling edge
vclk clkx 0 pulse({vdd} 0 {@T0@ + @PERIOD@/2} 50p 50p {@PERIOD@/2 - 50p} @PERIOD@)
rclk clkx clk_ref 1k
cw_clk_ref clk_ref 0 30f

xcp up upb dn dnb icp2 icp1 icp0 icp_ref vp vint clk_ref bit vcm vdd_cp 0 cp_tdc
cw_bit bit 0 20f
cw_icp_ref icp_ref 0 20f
vvp vp 0 @VCM@

* vint from a staircase through rvint, and a test current for its capacitance
vvint vintx 0 pwl(@VINT_PWL@)
rvint vintx vint 10k
itest 0 vint dc 0 ac 1

.control
* capacitance at vint from its admittance at 10 MHz, with the clock high
ac lin 1 10meg 10meg
let y = 1/v(vint)
let cint = imag(y)/(2*pi*10e6)
echo "fit_cint = $&cint"
destroy $curplot

* threshold: vint steps by 1 mV each cycle, up and then down
alter rvint = 1
tran 25p @TSTOP@ 0 25p
write tdc.raw v(clk_ref) v(vint) v(vcm) v(bit)
.endc
.end
