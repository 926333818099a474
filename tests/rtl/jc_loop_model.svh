// Behavioural oscillator, divider, phase detector, proportional path and TDC around jc_logic

  localparam real REF_PERIOD = 6666.6667;  // ps
  localparam real KPROP      = 3.51e16;    // Hz per s of phase error at icp 4 (K_p R_p I_cp f_ref)
  localparam real TDC_SCALE  = 160.0;      // ps, full scale of the TDC
  localparam real PROP_LIMIT = 40.0e6;     // Hz, vp swing
  localparam real DAC_ALPHA  = 0.34;       // one pole near 10 MHz at 150 MHz
  localparam real PROP_ALPHA = 0.154;      // R_p C_p pole near 4 MHz

  // oscillator and loop model
  real    fine_gain = 1.0;      // error factor on 1.4 MHz/LSB
  real    prop_gain = 1.0;      // error factor on K_prop R_p I_cp
  real    offset_hz = 0.0;      // frequency disturbance
  real    dac_filtered = 128.0;
  real    prop_hz = 0.0;
  real    phase_error = 0.0;    // ps, divider lag at the last reference edge
  real    tdc_state = 0.0;
  real    slip = 0.0;
  real    last_div = 0.0, next_div = 1.0;
  longint ref_count = 0, div_count = 0, vco_cycles = 0;
  bit     pump_was_on = 0;
  bit     tdc_random = 0;       // a random bit instead of the TDC
  integer tdc_seed = 4127;

  function automatic real oscillator();
    return 4.0e9 + 25.0e6 * band + 1.4e6 * fine_gain * dac_filtered + prop_hz + offset_hz;
  endfunction

  always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

  // divider: each period lasts 16 + p oscillator cycles at the frequency of its start
  initial begin
    real period;
    period = 6000.0;
    forever begin
      wait (en_vco === 1'b1 && rst_n === 1'b1);
      // the next edge is guessed from the last period until p is read, 1 ps after the edge
      clk_div   = 1'b1;
      last_div  = $realtime;
      next_div  = last_div + period;
      div_count = div_count + 1;
      #1;
      period     = (16 + int'(p)) / oscillator() * 1.0e12;
      vco_cycles = vco_cycles + 16 + int'(p);
      next_div   = last_div + period;
      #(period / 2.0 - 1.0);
      clk_div = 1'b0;
      #(period / 2.0);
    end
  end

  // phase detector, proportional path, TDC and DAC filter at each reference edge
  always @(posedge clk_ref) begin
    real divider_phase, lag, drive;
    ref_count = ref_count + 1;
    dac_filtered = dac_filtered + DAC_ALPHA * (real'(dac) - dac_filtered);
    if (en_vco === 1'b1 && en_pump === 1'b1 && div_count > 2) begin
      divider_phase = div_count + ($realtime - last_div) / (next_div - last_div);
      if (!pump_was_on)
        slip = $floor(ref_count - divider_phase + 0.5);
      pump_was_on = 1;
      lag = ref_count - divider_phase - slip;
      if (lag > 1.0) begin
        slip = slip + lag - 1.0;
        lag  = 1.0;
      end else if (lag < -1.0) begin
        slip = slip + lag + 1.0;
        lag  = -1.0;
      end
      phase_error = lag * REF_PERIOD;
      drive = KPROP * phase_error * 1.0e-12 * (4 + int'(icp)) / 8.0 * prop_gain;
      prop_hz = prop_hz + PROP_ALPHA * (drive - prop_hz);
      if (prop_hz > PROP_LIMIT)  prop_hz = PROP_LIMIT;
      if (prop_hz < -PROP_LIMIT) prop_hz = -PROP_LIMIT;
      tdc_state = tdc_state + phase_error;
      if (tdc_state > 4.0 * TDC_SCALE)  tdc_state = 4.0 * TDC_SCALE;
      if (tdc_state < -4.0 * TDC_SCALE) tdc_state = -4.0 * TDC_SCALE;
      if (tdc_state >= 0.0) begin
        tdc_state = tdc_state - TDC_SCALE;
        tdc_bit <= 1'b1;
      end else begin
        tdc_state = tdc_state + TDC_SCALE;
        tdc_bit <= 1'b0;
      end
    end else begin
      pump_was_on = 0;
      prop_hz     = 0.0;
      phase_error = 0.0;
      tdc_state   = 0.0;
      tdc_bit <= ~tdc_bit;
    end
    if (tdc_random)
      tdc_bit <= 1'($random(tdc_seed));
  end

