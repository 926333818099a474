osc: oscillator tuning over band and DAC code, pushing and proportional gain
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/vco.spice
.include ../circuits/outbuf.spice
.include ../circuits/cml23.spice
.include ../circuits/dac_r2r.spice
.include ../circuits/prop_rc.spice
.include ../models/coil_pi.spice
.param vdd=1.2

* supplies and references
vdd vdd 0 {vdd}
vreg vreg 0 1.0
vref vref 0 1.0
vvar vvar 0 1.0
ven enx 0 {vdd}
ren enx en 1k

* bias currents into the cells' reference diodes
ivco 0 ib_vco 50u
ibuf 0 ib_buf 50u
icml 0 ib_cml 50u

* band and code bits, set by the loop below
vb3 b3x 0 0
vb2 b2x 0 0
vb1 b1x 0 0
vb0 b0x 0 0
rb3 b3x b3 1k
rb2 b2x b2 1k
rb1 b1x b1 1k
rb0 b0x b0 1k
vd7 d7x 0 0
vd6 d6x 0 0
vd5 d5x 0 0
vd4 d4x 0 0
vd3 d3x 0 0
vd2 d2x 0 0
vd1 d1x 0 0
vd0 d0x 0 0
rd7 d7x d7 1k
rd6 d6x d6 1k
rd5 d5x d5 1k
rd4 d4x d4 1k
rd3 d3x d3 1k
rd2 d2x d2 1k
rd1 d1x d1 1k
rd0 d0x d0 1k

* proportional node at V_cm through the loop filter, no pump current
vcm vcm 0 0.6
xrc vp vcm vprop 0 prop_rc

* DC hold on vfine at the DAC's own output level
* The varactor arrays rectify part of the tank swing into vfine, and through the DAC's 20 kOhm
* that offset takes about 150 ns to drain, far past the measuring window. This branch settles
* it within 1 ns, while its 100 nH keeps the DAC's capacitance in charge of the vfine ripple.
vhold vhold 0 0.5
lhold vhold vhold_l 100n
rhold vhold_l vfine 500

* oscillator with its coil, divider cell and buffer
xdac d7 d6 d5 d4 d3 d2 d1 d0 vref vfine vdd 0 dac_r2r
xvco tank_p tank_n 0 b3 b2 b1 b0 vfine vprop vvar ib_vco en vco
xcoil tank_p tank_n vreg 0 coil_pi
xdiv tank_p tank_n vdd 0 div1 mod1 vreg vdd 0 ib_cml cml23
xbuf tank_p tank_n out_p out_n vdd 0 ib_buf outbuf
rload out_p out_n 100

* next divider stage and wiring on the divider's outputs
cdiv1 div1 0 6f
cmod1 mod1 0 20f

* start-up kick, a 0.6 pC differential charge
* A charge pulse is used in place of .ic on the tank. The forced tank voltage would charge the
* varactor coupling capacitors off their bias, and that error decays only with the gate bias
* resistors, well beyond the measuring window.
ikick tank_n tank_p pulse(0 20m 0 10p 10p 20p 1)
.options method=trap

.control
save v(vdd) v(vfine) v(tank_p) v(tank_n) @n.xvco.xmtail.nsg13_lv_nmos[ids]

* sweep, settling time and run length
let bands = vector(16)
compose codes values 16 72 128 184 239
compose push_vreg values 0.95 1.0 1.05
compose kprop_vprop values 0.55 0.6 0.65
* With the regulator ideal here, the frequency settles within 1.5 ns of the kick, and five periods
* after that read it to well under a MHz. A longer window costs CPU at three corners for nothing.
let t_settle = 1.5n
let t_stop = 2.7n

* logic high level of this run
op
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"
destroy all

* the table first, then band 8 at code 128 for pushing and K_prop
let n_table = length(bands) * length(codes)
let n_push = length(push_vreg)
let n_points = n_table + n_push + length(kprop_vprop)
let point_band = vector(n_points)
let point_code = vector(n_points)
let point_vreg = vector(n_points)
let point_vprop = vector(n_points)
let point_freq = vector(n_points)
let point_amplitude = vector(n_points)
let point_tail = vector(n_points)
let reference = 0
let index = 0
while index < n_table
  let band = bands[floor(index / length(codes))]
  let code = codes[index - floor(index / length(codes)) * length(codes)]
  if (band eq 8) and (code eq 128)
    let reference = index
  end
  let index = index + 1
end

let points = 0
let index = 0
while index < n_points
  let band = 8
  let code = 128
  let vreg_level = 1.0
  let vprop_level = 0.6
  if index < n_table
    let band = bands[floor(index / length(codes))]
    let code = codes[index - floor(index / length(codes)) * length(codes)]
  else
    if index < n_table + n_push
      let vreg_level = push_vreg[index - n_table]
    else
      let vprop_level = kprop_vprop[index - n_table - n_push]
    end
  end
  let point_band[index] = band
  let point_code[index] = code
  let point_vreg[index] = vreg_level
  let point_vprop[index] = vprop_level

  * the nominal point of the pushing and K_prop sets is already in the table
  if (index ge n_table) and (vreg_level eq 1.0) and (vprop_level eq 0.6)
    let point_freq[index] = point_freq[reference]
    let point_amplitude[index] = point_amplitude[reference]
    let point_tail[index] = point_tail[reference]
    let points = points + (point_freq[reference] gt 0)
    let index = index + 1
    continue
  end

  * band and code bits at the logic level
  let bit = floor(band / 8) * $vdd_level
  alter vb3 dc = $&bit
  let bit = (floor(band / 4) - 2 * floor(band / 8)) * $vdd_level
  alter vb2 dc = $&bit
  let bit = (floor(band / 2) - 2 * floor(band / 4)) * $vdd_level
  alter vb1 dc = $&bit
  let bit = (band - 2 * floor(band / 2)) * $vdd_level
  alter vb0 dc = $&bit
  let bit = floor(code / 128) * $vdd_level
  alter vd7 dc = $&bit
  let bit = (floor(code / 64) - 2 * floor(code / 128)) * $vdd_level
  alter vd6 dc = $&bit
  let bit = (floor(code / 32) - 2 * floor(code / 64)) * $vdd_level
  alter vd5 dc = $&bit
  let bit = (floor(code / 16) - 2 * floor(code / 32)) * $vdd_level
  alter vd4 dc = $&bit
  let bit = (floor(code / 8) - 2 * floor(code / 16)) * $vdd_level
  alter vd3 dc = $&bit
  let bit = (floor(code / 4) - 2 * floor(code / 8)) * $vdd_level
  alter vd2 dc = $&bit
  let bit = (floor(code / 2) - 2 * floor(code / 4)) * $vdd_level
  alter vd1 dc = $&bit
  let bit = (code - 2 * floor(code / 2)) * $vdd_level
  alter vd0 dc = $&bit
  alter vreg dc = $&vreg_level
  alter vcm dc = $&vprop_level

  * hold level from an operating point with the hold branch open
  alter rhold = 1e12
  op
  let hold_level = v(vfine)
  alter vhold dc = $&hold_level
  alter rhold = 500
  destroy $curplot

  tran 4.6p $&t_stop 0 4.6p

  * rising zero crossings of the tank voltage after settling, interpolated between time points
  let vd = v(tank_p) - v(tank_n)
  let last = length(vd) - 1
  let v0 = vd[0,last-1]
  let v1 = vd[1,last]
  let t0 = time[0,last-1]
  let t1 = time[1,last]
  let rising = (v0 lt 0) * (v1 ge 0) * (t0 ge const.t_settle)
  let crossing = t0 - v0 * (t1 - t0) / (v1 - v0 + (v1 eq v0))
  let count = mean(rising) * length(rising)
  let first = vecmin(crossing * rising + const.t_stop * (1 - rising))
  let final = vecmax(crossing * rising)
  let freq = (count - 1) / (final - first + (count lt 2))
  let window = time ge const.t_settle
  let amplitude = (vecmax(vd * window) - vecmin(vd * window)) / 2
  let tail = mean(@n.xvco.xmtail.nsg13_lv_nmos[ids] * window) / mean(window)

  set run = $curplot
  setplot const
  let point_freq[index] = {$run}.freq
  let point_amplitude[index] = {$run}.amplitude
  let point_tail[index] = {$run}.tail
  let points = points + ({$run}.count gt 2)
  destroy $run
  let index = index + 1
end

* tables, one line a point
set wr_singlescale
setplot new
let table_band = const.point_band[0,const.n_table-1]
let table_code = const.point_code[0,const.n_table-1]
let freq_hz = const.point_freq[0,const.n_table-1]
let amplitude_v = const.point_amplitude[0,const.n_table-1]
let tail_a = const.point_tail[0,const.n_table-1]
setscale table_band
wrdata osc_table.txt table_code freq_hz
wrdata osc_amp.txt table_code amplitude_v tail_a
setplot new
let vreg_v = const.point_vreg[const.n_table,const.n_table+const.n_push-1]
let freq_hz = const.point_freq[const.n_table,const.n_table+const.n_push-1]
setscale vreg_v
wrdata osc_push.txt freq_hz
setplot new
let vprop_v = const.point_vprop[const.n_table+const.n_push,const.n_points-1]
let freq_hz = const.point_freq[const.n_table+const.n_push,const.n_points-1]
setscale vprop_v
wrdata osc_kprop.txt freq_hz

echo "osc_points = $&const.points"
* bench CPU time, for the budget of CI
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
