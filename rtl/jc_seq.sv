`timescale 1ns / 1ps

// Start-up sequencer. It powers the analog up in order, finds the band whose centre code lands
// nearest the frame centre by counting clk_div with the modulator at an integer word, then closes
// the loop at f0 and calibrates: K_fine from the settled accumulator at f0 + 115 MHz and back at
// f0, icp from the TDC bit mean with the integral path frozen and the word offset by 2 MHz, and
// m and g from the measured K_fine. A band that cannot hold the frame shows at the close or at the
// step up, and the neighbour band carries on from there. Lock is declared from window means of
// the accumulator, and a loss of lock first re-closes from the calibrated code, then searches
// again, then gives up.

module jc_seq (
  input  logic               clk,
  input  logic               rst_n,

  // registers
  input  logic               enable,
  input  logic               manual,
  input  logic               no_ff,
  input  logic [20:0]        f0,
  input  logic               f0_write,
  input  logic [3:0]         man_band,
  input  logic [15:0]        man_code,
  input  logic [2:0]         man_m,
  input  logic [2:0]         man_g,
  input  logic [2:0]         man_icp,
  input  logic [20:0]        man_word,
  input  logic               word_write,
  input  logic               jump_write,
  input  logic [15:0]        jump_code,
  input  logic [15:0]        nominal,
  input  logic [15:0]        band_step,
  input  logic [7:0]         trim_reference,

  // loop signals
  input  logic [17:0]        code,
  input  logic               tdc_bit,

  // frequency counter
  output logic               count_start,
  output logic [8:0]         count_window,
  input  logic               count_done,
  input  logic [9:0]         count,

  // lock detector
  output logic               lock_restart,
  output logic               lock_short,
  output logic [17:0]        lock_threshold,
  input  logic               window_done,
  input  logic [17:0]        mean,
  input  logic [2:0]         steady,
  input  logic               saturated,
  input  logic [2:0]         saturated_run,
  input  logic [6:0]         run,

  // frame generator
  output logic               chirp_enable,
  output logic [20:0]        f0_active,
  output logic               f0_pending,
  output logic [17:0]        code_cal,
  output logic [17:0]        diff,
  input  logic               chirp_adopt,
  input  logic               chirp_refit,
  input  logic               chirp_settling,

  // analog and loop controls
  output logic               en_bias,
  output logic               en_ldo,
  output logic               en_vco,
  output logic               en_pump,
  output logic [3:0]         band,
  output logic [2:0]         icp,
  output logic [2:0]         gain_m,
  output logic [2:0]         gain_g,
  output logic               freeze,
  output logic               preload,
  output logic [17:0]        preload_code,
  output logic               jump,
  output logic               jump_boost,
  output logic signed [18:0] jump_step,
  output logic               boost_hold,
  output logic [20:0]        word,
  output logic               integer_mode,

  // status
  output logic [3:0]         state_code,
  output logic               locked,
  output logic               lock_lost_set,
  output logic               cal_fail
);

  // start-up waits, clk_ref cycles
  localparam logic [11:0] BIAS_CYCLES    = 12'd150;
  localparam logic [11:0] REG_CYCLES     = 12'd300;
  localparam logic [11:0] VCO_CYCLES     = 12'd45;
  localparam logic [11:0] SEARCH_SETTLE  = 12'd2;
  localparam logic [9:0]  FIRST_COUNT_MIN = 10'd48;
  localparam logic [11:0] ACQUIRE_LIMIT  = 12'd768;
  localparam logic [11:0] STEP_LEAD      = 12'd2;
  localparam logic [11:0] STEP_HOLD      = 12'd48;
  localparam logic [11:0] TRIM_SETTLE    = 12'd24;
  localparam logic [11:0] TRIM_WINDOW    = 12'd64;
  localparam logic [11:0] TRIM_RELAX     = 12'd16;
  localparam logic [11:0] PROBE_SETTLE   = 12'd48;
  localparam logic [11:0] PROBE_WINDOW   = 12'd64;
  localparam logic [4:0]  SETTLE_WINDOWS = 5'd16;
  localparam logic [4:0]  LOCK_WINDOWS   = 5'd24;
  localparam logic [6:0]  HELD_WINDOWS   = 7'd64;

  // 57.5, 115 and 2 MHz in word LSB (150 MHz / 2^16)
  localparam logic [20:0] HALF_FRAME = 21'd25122;
  localparam logic [20:0] FRAME      = 21'd50244;
  localparam logic [20:0] TRIM_WORD  = 21'd874;
  localparam logic [17:0] CODE_MID   = 18'd128 << 10;
  localparam logic [17:0] CODE_LOW   = 18'd16 << 10;
  localparam logic [17:0] CODE_HIGH  = 18'd239 << 10;
  localparam logic [17:0] CODE_MAX   = '1;
  localparam logic [17:0] USABLE_LOW = 18'd88 << 10;
  localparam logic [17:0] PROBE_TRAVEL = 18'd20 << 10;

  typedef enum logic [3:0] {
    IDLE     = 4'd0,
    BIAS     = 4'd1,
    REG      = 4'd2,
    VCO      = 4'd3,
    SEARCH   = 4'd4,
    CLOSE    = 4'd5,
    KFINE    = 4'd6,
    TRIM     = 4'd7,
    GAIN     = 4'd8,
    LOCKWAIT = 4'd9,
    LOCKED   = 4'd10,
    MANUAL   = 4'd11,
    FAIL     = 4'd12
  } state_t;

  typedef enum logic [3:0] {
    LOAD, APPLY, HOLD, ACQUIRE, SETTLE, MEASURE, DECIDE, CHECK, MOVE, RESTORE, PROBE
  } step_t;

  state_t             state;
  step_t              step;
  logic [11:0]        timer;
  logic [4:0]         windows;
  logic [2:0]         bit_index;
  logic [2:0]         waits;
  logic [17:0]        overshoot, travelled;
  logic signed [25:0] error;
  logic signed [25:0] remaining;
  logic [3:0]         moves;
  logic               going_up;
  logic               neighbour_tried;
  logic               reclosing;
  logic [1:0]         recovery;
  logic [6:0]         held;
  logic [5:0]         quiet;
  logic               stuck_seen, reversed;
  logic               probed, probe_low, sampling;
  logic               started, predicted;
  logic [7:0]         ones, ones_raised;
  logic               trim_minus;
  logic [17:0]        code_close, code_high;
  logic [17:0]        gain_diff;
  logic [20:0]        target;
  logic [20:0]        man_word_held;
  logic               misfit_low, misfit_high;

  logic [20:0]        centre;
  logic [4:0]         whole;
  logic [25:0]        estimate;
  logic signed [25:0] error_now;
  logic [24:0]        error_size;
  logic [17:0]        nominal_diff;
  logic [17:0]        close_code;
  logic [18:0]        nominal_slope;
  logic signed [44:0] close_offset;
  logic [18:0]        high_code;
  logic [17:0]        band_codes;
  logic [17:0]        knee_codes, back_code;
  logic               predicted_back;
  logic               top_over;
  logic [17:0]        probe_from, probe_middle;
  logic               far_up, far_down;
  logic               probe_done, probe_beyond;
  logic               side_low, side_known;
  logic [4:0]         search_whole;
  logic               pinned;
  logic               slewing;
  logic               out_low, out_high;
  logic [2:0]         trim_icp;
  logic [2:0]         auto_m, auto_g;
  logic signed [9:0]  deficit;

  // frame centre and the integer word of the search
  assign centre       = f0_active + HALF_FRAME;
  assign whole        = centre[20:16];
  assign search_whole = 5'((f0 + HALF_FRAME) >> 16);

  // Count C over W cycles is f/(whole * 150 MHz) * W, so C * whole * 2^16 / W is f in word LSB.
  always_comb begin
    case (bit_index)
      3'd4, 3'd3: estimate = 26'(count) * 26'(whole) << 10;
      3'd2:       estimate = 26'(count) * 26'(whole) << 9;
      default:    estimate = 26'(count) * 26'(whole) << 8;
    endcase
    error_now  = $signed(estimate) - $signed({5'b0, centre});
    error_size = error < 0 ? 25'(-error) : 25'(error);
  end

  assign nominal_diff = {nominal, 2'b00};

  // The last count gives the frequency at code 128, so the close preload is 128 less the distance
  // to f0 at the nominal K_fine (one word LSB is nominal_diff * 85482 / 2^32 codes).
  assign nominal_slope = 19'((37'(nominal_diff) * 37'd85482) >> 16);
  assign close_offset  = (45'($signed({1'b0, HALF_FRAME})) + 45'(error)) * 45'($signed({1'b0, nominal_slope})) >>> 16;
  assign close_code    = close_offset < 0 ? CODE_MID
                       : close_offset > 45'sd131072 ? '0
                       : CODE_MID - 18'(close_offset);
  assign high_code    = {1'b0, code_close} + {1'b0, nominal_diff};

  // a nominal band step in codes, a top past 239 at KNOM, and a run far from the preload
  assign band_codes   = 18'((34'(band_step) * 34'(nominal_slope)) >> 16);
  assign top_over     = {1'b0, code} + {1'b0, nominal_diff} > {1'b0, CODE_HIGH};
  assign far_up       = {1'b0, code} > {1'b0, preload_code} + {1'b0, PROBE_TRAVEL};
  assign far_down     = {1'b0, code} + {1'b0, PROBE_TRAVEL} < {1'b0, preload_code};

  // The band above holds f0 one band step lower on its curve. Below code 88 the curve's gain falls
  // from three quarters of KNOM's slope to a third at code 72, so a band step there takes more
  // codes than the nominal. A predicted f0 code below 88 therefore moves down by half its
  // distance to 88 once more for the step back. The step up keeps the plain prediction, because
  // the knee lengthens the 115 MHz span above it by about as much.
  assign predicted_back = predicted && !going_up;
  assign knee_codes     = (USABLE_LOW - code_close) >> 1;
  assign back_code      = !predicted || code_close >= USABLE_LOW ? code_close
                        : code_close > knee_codes ? code_close - knee_codes : '0;

  // Edge probe. An acquisition that has run more than PROBE_TRAVEL toward 16 or 239 with the TDC
  // on its rail jumps to that code and holds it with the integral path frozen. After PROBE_SETTLE
  // cycles the TDC's ones over PROBE_WINDOW cycles tell on which side of the target the oscillator
  // runs there: more zeros at 16, or more ones at 239, put the target outside the band. Otherwise
  // the target lies between the edge and the code the probe left, and the acquisition goes on from
  // halfway.
  assign probe_done   = step == PROBE && sampling && timer == 0;
  assign probe_middle = 18'(({1'b0, probe_from} + {1'b0, probe_low ? CODE_LOW : CODE_HIGH}) >> 1);
  assign probe_beyond = probe_low ? ones < 8'(PROBE_WINDOW >> 1) : ones >= 8'(PROBE_WINDOW >> 1);

  // side of a close that timed out: the range it left, or the way the TDC still pushes it
  assign side_low   = out_low || (!out_high && !tdc_bit);
  assign side_known = out_low || out_high || run >= 7'd48;

  assign out_low  = code < CODE_LOW;
  assign out_high = code > CODE_HIGH;
  assign pinned   = (out_low || out_high) && run == 7'd127;

  // Pump trim: the frozen loop holds the word offset on the proportional path, so the change of
  // ones between the two offsets is inversely proportional to K_prop * R_p * I_cp, and I_cp goes as
  // 4 + icp. A word offset is exactly 2 MHz wherever the code sits on the fine curve, which a code
  // offset is not. Taking both signs cancels what the integral path had not yet settled at the freeze.
  assign deficit = $signed({2'b0, ones_raised}) - $signed({2'b0, ones});

  always_comb begin
    int best, distance, wanted;
    best     = 0;
    distance = 0;
    wanted   = 0;
    trim_icp = icp;
    if (deficit > 0) begin
      // TRIMREF counts over 128 cycles
      wanted = (4 + int'(icp)) * int'(deficit) * (128 / int'(TRIM_WINDOW));
      best   = 1 << 20;
      for (int candidate = 0; candidate < 8; candidate++) begin
        distance = (4 + candidate) * int'(trim_reference) - wanted;
        if (distance < 0)
          distance = -distance;
        if (distance < best) begin
          best     = distance;
          trim_icp = 3'(candidate);
        end
      end
    end
  end

  // m * 2^g as 39 kHz / K_fine * 1024, with K_fine = 115 MHz / diff: diff / 2949, or
  // diff * 356 / 2^16 with four fraction bits. The mantissa is kept in 4..7 where it can be,
  // and the shift goes up where 7.5 * 2^g would round to 8 * 2^g.
  always_comb begin
    logic [21:0] scaled;
    logic [21:0] rounded;
    scaled  = 22'((36'(gain_diff) * 36'd356) >> 16);
    rounded = '0;
    auto_g = '0;
    auto_m = 3'd1;
    for (int shift = 0; shift < 8; shift++) begin
      if (scaled >= 22'(60) << shift) begin
        auto_g  = 3'(shift);
        rounded = (scaled + (22'd8 << shift)) >> (shift + 4);
        auto_m  = rounded > 22'd7 ? 3'd7 : 3'(rounded);
      end
    end
    if (scaled < 22'd60) begin
      rounded = (scaled + 22'd8) >> 4;
      auto_m  = rounded == 0 ? 3'd1 : 3'(rounded);
    end
  end

  // While a K_fine step has the TDC stuck at one end for 48 cycles, K_I is doubled once more on
  // top of the boost, so a 30 MHz preload error slews in about 120 cycles. A miss of a few MHz is
  // taken up by the boost alone before that, without the overshoot of the doubled gain. Only the
  // first stuck run gets it, and never the close, whose pumps start at any phase: past the first
  // pull-in the doubled gain winds up on the TDC's rail and the loop hunts by several MHz.
  // A predicted step back does not get it either. Its 48-cycle hold ends with the TDC still on
  // its rail, and the doubled gain then carried the code 5 LSB past a target at code 73 onto the
  // flat part of the curve, from where it took some 300 cycles to crawl back.
  assign slewing = state == KFINE && step == ACQUIRE && run >= 7'd48 && !reversed && !predicted_back;
  assign gain_m  = state == MANUAL ? man_m : auto_m;
  assign overshoot = 18'(({15'd0, auto_m} << (auto_g + 3'd3)) * 18'd48);
  assign travelled = code > preload_code ? code - preload_code : preload_code - code;
  assign gain_g  = state == MANUAL ? man_g : slewing && auto_g != 3'd7 ? auto_g + 1'b1 : auto_g;

  // outputs by state
  assign state_code   = state;
  assign cal_fail     = state == FAIL;
  assign en_bias      = state != IDLE;
  assign en_ldo       = state != IDLE && state != BIAS;
  assign en_vco       = state != IDLE && state != BIAS && state != REG;
  assign en_pump      = state == CLOSE || state == KFINE || state == TRIM || state == GAIN
                     || state == LOCKWAIT || state == LOCKED || state == MANUAL;
  assign integer_mode = !en_pump;
  assign chirp_enable = state == LOCKED;
  assign boost_hold   = (state == CLOSE && step == ACQUIRE)
                     || (state == KFINE && (step == ACQUIRE || step == SETTLE));
  // A re-close after a loss waits for lock on 128-cycle windows. Held 20 MHz off near the lower
  // knee, the 64-cycle means moved by about the 50 kHz threshold from window to window, and three
  // steady ones in a row came only after 24 windows.
  assign lock_short   = state == KFINE || (state == LOCKWAIT && !reclosing);
  // 50 kHz of code for lock (diff / 2300, or 29 / 2^16 of diff), 200 kHz while calibrating
  assign lock_threshold = state == KFINE ? 18'((36'(diff) * 36'd116) >> 16)
                                         : 18'((36'(diff) * 36'd29) >> 16);

  always_comb begin
    if (state == MANUAL)
      locked = steady >= 3'd3 && !saturated;
    else
      locked = state == LOCKED && !chirp_settling;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    logic retry, retry_low;
    if (!rst_n) begin
      state           <= IDLE;
      step            <= LOAD;
      timer           <= '0;
      windows         <= '0;
      bit_index       <= 3'd4;
      waits           <= '0;
      error           <= '0;
      remaining       <= '0;
      moves           <= '0;
      going_up        <= 1'b1;
      neighbour_tried <= 1'b0;
      reclosing       <= 1'b0;
      recovery        <= '0;
      held            <= '0;
      quiet           <= '0;
      stuck_seen      <= 1'b0;
      reversed        <= 1'b0;
      probed          <= 1'b0;
      probe_low       <= 1'b0;
      started         <= 1'b0;
      predicted       <= 1'b0;
      probe_from      <= CODE_MID;
      sampling        <= 1'b0;
      ones            <= '0;
      ones_raised     <= '0;
      trim_minus      <= 1'b0;
      code_close      <= CODE_MID;
      code_high       <= CODE_MID;
      code_cal        <= CODE_MID;
      diff            <= 18'd61032;
      gain_diff       <= 18'd61032;
      target          <= 21'd1835008;
      man_word_held   <= 21'd1835008;
      misfit_low      <= 1'b0;
      misfit_high     <= 1'b0;
      f0_active       <= 21'd1835008;
      f0_pending      <= 1'b0;
      band            <= 4'd8;
      icp             <= 3'd4;
      freeze          <= 1'b1;
      preload         <= 1'b0;
      preload_code    <= CODE_MID;
      jump            <= 1'b0;
      jump_boost      <= 1'b0;
      jump_step       <= '0;
      word            <= 21'd1835008;
      count_start     <= 1'b0;
      count_window    <= 9'd64;
      lock_restart    <= 1'b0;
      lock_lost_set   <= 1'b0;
    end else begin
      preload       <= 1'b0;
      jump          <= 1'b0;
      jump_boost    <= 1'b0;
      count_start   <= 1'b0;
      lock_restart  <= 1'b0;
      lock_lost_set <= 1'b0;
      if (word_write)
        man_word_held <= man_word;
      if (timer != 0)
        timer <= timer - 1'b1;
      quiet <= run >= 7'd16 ? '0 : quiet == 6'd63 ? quiet : quiet + 1'b1;
      if (run >= 7'd16)
        stuck_seen <= 1'b1;
      if (stuck_seen && run == '0)
        reversed <= 1'b1;
      if (step == PROBE && timer == 0 && !sampling) begin
        ones     <= '0;
        sampling <= 1'b1;
        timer    <= PROBE_WINDOW;
      end else if (step == PROBE && sampling && timer != 0)
        ones <= ones + 8'(tdc_bit);

      if (f0_write)
        f0_pending <= 1'b1;
      else if (chirp_adopt)
        f0_pending <= 1'b0;
      if (chirp_adopt)
        f0_active <= f0;

      if (!enable) begin
        state  <= IDLE;
        band   <= 4'd8;
        icp    <= 3'd4;
        freeze <= 1'b1;
      end else begin
        case (state)
          IDLE: begin
            state     <= BIAS;
            timer     <= BIAS_CYCLES;
            recovery  <= '0;
            reclosing <= 1'b0;
          end

          BIAS:
            if (timer == 0) begin
              state <= REG;
              timer <= REG_CYCLES;
            end

          REG:
            if (timer == 0) begin
              state        <= VCO;
              timer        <= VCO_CYCLES;
              preload      <= 1'b1;
              preload_code <= CODE_MID;
              word         <= {centre[20:16], 16'd0};
            end

          VCO:
            if (timer == 0) begin
              if (manual) begin
                // no calibration has run, so the cancelling takes the nominal K_fine
                state        <= MANUAL;
                band         <= man_band;
                icp          <= man_icp;
                diff         <= nominal_diff;
                gain_diff    <= nominal_diff;
                freeze       <= 1'b0;
                preload      <= 1'b1;
                preload_code <= {man_code, 2'b00};
                word         <= man_word;
                man_word_held <= man_word;
                lock_restart <= 1'b1;
              end else
                state <= SEARCH;
              step <= LOAD;
            end

          // Band search: binary on bits 3 to 0 (bit_index 4 to 1). Bit 0 is cleared only when the
          // band below is nearer, and its error is then estimated with the nominal step. A count of
          // 64 or 128 cycles may read one edge off (65.6 or 32.8 MHz), more than a band step, and send
          // a bit the wrong way; the last count, of 256 cycles, then finds an error of a few bands,
          // and the band moves by it in nominal steps without another count.
          SEARCH:
            case (step)
              LOAD: begin
                freeze          <= 1'b1;
                preload         <= 1'b1;
                preload_code    <= CODE_MID;
                f0_active       <= f0;
                f0_pending      <= f0_write;
                word            <= {search_whole, 16'd0};
                band            <= 4'b1000;
                bit_index       <= 3'd4;
                waits           <= '0;
                started         <= 1'b0;
                neighbour_tried <= 1'b0;
                diff            <= nominal_diff;
                gain_diff       <= nominal_diff;
                icp             <= 3'd4;
                timer           <= SEARCH_SETTLE;
                step            <= SETTLE;
              end
              SETTLE:
                if (timer == 0) begin
                  count_start  <= 1'b1;
                  count_window <= bit_index >= 3'd3 ? 9'd64 : bit_index == 3'd2 ? 9'd128 : 9'd256;
                  step         <= MEASURE;
                end
              // A first count far below any band means the oscillator is not running yet, so it
              // is taken again, up to seven times, rather than steering the search. The window after
              // such a count may hold the oscillator's start, so it is taken once more as well.
              MEASURE:
                if (count_done) begin
                  if (bit_index == 3'd4 && waits != 3'd7 && (count < FIRST_COUNT_MIN || (waits != 0 && !started))) begin
                    started <= count >= FIRST_COUNT_MIN;
                    waits   <= waits + 1'b1;
                    timer   <= SEARCH_SETTLE;
                    step    <= SETTLE;
                  end else begin
                    error <= error_now;
                    step  <= DECIDE;
                  end
                end
              DECIDE:
                if (bit_index > 3'd1) begin
                  if (error > 0)
                    band[2'(bit_index - 1'b1)] <= 1'b0;
                  band[2'(bit_index - 2'd2)] <= 1'b1;
                  bit_index <= bit_index - 1'b1;
                  timer     <= SEARCH_SETTLE;
                  step      <= SETTLE;
                end else begin
                  if (bit_index == 3'd1 && error > $signed({10'b0, band_step >> 1})) begin
                    band[0] <= 1'b0;
                    error   <= error - $signed({10'b0, band_step});
                  end
                  bit_index <= '0;
                  step      <= CHECK;
                end
              // a 256-cycle count resolves 16 MHz, so a move for less than a step would chase its error
              CHECK:
                if (error_size <= 25'(band_step)) begin
                  state     <= CLOSE;
                  step      <= LOAD;
                  reclosing <= 1'b0;
                end else begin
                  remaining <= $signed({1'b0, error_size});
                  moves     <= '0;
                  step      <= MOVE;
                end
              // The move counts nominal steps (STEP, 25 MHz) while more than three quarters of one
              // remains: the steps grow to 30 MHz in the upper bands at slow, where rounding at a half
              // would go one band too far and leave f0 near the lower knee. The error left sets the
              // close preload. A 256-cycle recount after the move would cost 266 cycles (1.8 us).
              MOVE:
                if (remaining > $signed({9'b0, 17'(band_step >> 1) + 17'(band_step >> 2)}) && moves != 4'd15) begin
                  remaining <= remaining - $signed({10'b0, band_step});
                  moves     <= moves + 1'b1;
                end else begin
                  if (error > 0)
                    band <= band > moves ? band - moves : '0;
                  else
                    band <= 5'(band) + 5'(moves) > 5'd15 ? 4'd15 : band + moves;
                  error     <= error > 0 ? remaining : -remaining;
                  state     <= CLOSE;
                  step      <= LOAD;
                  reclosing <= 1'b0;
                end
              default: step <= LOAD;
            endcase

          // close at f0 and acquire with the gain raised
          CLOSE: begin
            retry     = 1'b0;
            retry_low = 1'b0;
            case (step)
              LOAD: begin
                freeze       <= 1'b0;
                preload      <= 1'b1;
                preload_code <= reclosing ? code_cal : close_code;
                target       <= f0_active;
                probed       <= 1'b0;
                timer        <= ACQUIRE_LIMIT;
                step         <= APPLY;
              end
              APPLY: begin
                word  <= target;
                quiet <= '0;
                step  <= ACQUIRE;
              end
              // A settled code below 16, or one that leaves less than the nominal 115 MHz of codes
              // below 239, means that the band cannot hold the frame. The neighbour is tried before
              // K_fine, so such a retry repeats only the close.
              ACQUIRE:
                if (quiet >= 6'd32) begin
                  code_close <= code;
                  predicted  <= 1'b0;
                  if (reclosing) begin
                    state        <= LOCKWAIT;
                    windows      <= '0;
                    lock_restart <= 1'b1;
                  end else if (out_low || top_over) begin
                    retry     = 1'b1;
                    retry_low = out_low;
                  end else begin
                    state    <= KFINE;
                    going_up <= 1'b1;
                  end
                  step <= LOAD;
                end else if (!reclosing && !probed && run >= 7'd48 && (tdc_bit ? far_up : far_down)) begin
                  preload      <= 1'b1;
                  preload_code <= tdc_bit ? CODE_HIGH : CODE_LOW;
                  freeze       <= 1'b1;
                  probed       <= 1'b1;
                  probe_low    <= !tdc_bit;
                  probe_from   <= code;
                  sampling     <= 1'b0;
                  timer        <= PROBE_SETTLE;
                  step         <= PROBE;
                end else if (timer == 0 || pinned) begin
                  if (reclosing) begin
                    recovery <= 2'd2;
                    state    <= SEARCH;
                  end else if (side_known) begin
                    retry     = 1'b1;
                    retry_low = side_low;
                  end else
                    state <= FAIL;
                  step <= LOAD;
                end
              PROBE:
                if (probe_done) begin
                  if (probe_beyond) begin
                    retry     = 1'b1;
                    retry_low = probe_low;
                    step      <= LOAD;
                  end else begin
                    preload      <= 1'b1;
                    preload_code <= probe_middle;
                    freeze       <= 1'b0;
                    timer        <= ACQUIRE_LIMIT;
                    quiet        <= '0;
                    step         <= ACQUIRE;
                  end
                end
              default: step <= LOAD;
            endcase

            // the neighbour band, preloaded one nominal band step over
            if (retry) begin
              if (neighbour_tried || (retry_low && band == 0) || (!retry_low && band == 4'd15))
                state <= FAIL;
              else begin
                neighbour_tried <= 1'b1;
                band            <= retry_low ? band - 1'b1 : band + 1'b1;
                error           <= retry_low ? error - $signed({10'b0, band_step})
                                             : error + $signed({10'b0, band_step});
              end
            end
          end

          // K_fine: settled codes at f0 + 115 MHz and back at f0
          KFINE:
            case (step)
              LOAD: begin
                freeze       <= 1'b1;
                preload      <= 1'b1;
                preload_code <= !going_up ? back_code : high_code[18] ? '1 : high_code[17:0];
                target       <= going_up ? f0_active + FRAME : f0_active;
                probed       <= 1'b0;
                timer        <= STEP_LEAD;
                step         <= APPLY;
              end
              // The word goes out two cycles after the code, so that the divider steps nearer the
              // time the DAC filter has moved the oscillator.
              APPLY:
                if (timer == 0) begin
                  word  <= target;
                  quiet <= '0;
                  waits <= '0;
                  timer <= STEP_HOLD;
                  step  <= HOLD;
                end
              // The DAC filter still lags the 115 MHz word step by a few cycles, which leaves the
              // phase up to 1 ns off. The proportional path takes that up while the integral path
              // is frozen; running, the boosted gain wound the code 10 LSB past its target.
              // The step back to f0 is preloaded with a settled code, so the freeze is held in
              // 16-cycle steps, up to 112 more, until the TDC has been off its rail for 16 cycles.
              // Released on the rail, the boosted gain wound the code 5 LSB away and back. After a
              // move to the band above, the preload is only predicted and the hold stays at 48.
              HOLD:
                if (timer == 0 && !going_up && !predicted && quiet < 6'd16 && waits != 3'd7) begin
                  waits <= waits + 1'b1;
                  timer <= 12'd16;
                end else if (timer == 0) begin
                  freeze     <= 1'b0;
                  timer      <= ACQUIRE_LIMIT;
                  quiet      <= '0;
                  stuck_seen <= 1'b0;
                  reversed   <= 1'b0;
                  step       <= ACQUIRE;
                end
              // The TDC integrator leaves its rail about 48 cycles after the frequency has crossed, so
              // at the first reversal after a long slew the code steps back by what the slew added
              // meanwhile. After a short one the step back would be larger than the miss. A
              // predicted step back runs without the doubled slew that this amount stands for.
              ACQUIRE:
                if (stuck_seen && run == '0 && !reversed && !predicted_back
                    && travelled > {overshoot[16:0], 1'b0}) begin
                  preload      <= 1'b1;
                  preload_code <= code > preload_code ? (code < overshoot ? '0 : code - overshoot)
                                                      : (code > CODE_MAX - overshoot ? CODE_MAX : code + overshoot);
                end else if (going_up && !probed && tdc_bit && run >= 7'd48 && far_up) begin
                  preload      <= 1'b1;
                  preload_code <= CODE_HIGH;
                  freeze       <= 1'b1;
                  probed       <= 1'b1;
                  probe_low    <= 1'b0;
                  probe_from   <= code;
                  sampling     <= 1'b0;
                  timer        <= PROBE_SETTLE;
                  step         <= PROBE;
                end else if (quiet >= 6'd32) begin
                  lock_restart <= 1'b1;
                  windows      <= '0;
                  step         <= SETTLE;
                end else if (timer == 0 || pinned) begin
                  misfit_low  <= out_low;
                  misfit_high <= out_high;
                  step        <= DECIDE;
                end
              SETTLE:
                if (window_done) begin
                  windows <= windows + 1'b1;
                  if (steady != 0 && !saturated) begin
                    misfit_low  <= mean < CODE_LOW;
                    misfit_high <= mean > CODE_HIGH;
                    if (going_up) begin
                      code_high <= mean;
                      // the step back and its windows use the slope just measured
                      if (mean > code_close) begin
                        diff      <= mean - code_close;
                        gain_diff <= mean - code_close;
                      end
                      going_up  <= mean > CODE_HIGH;
                      step      <= step_t'(mean > CODE_HIGH ? DECIDE : LOAD);
                    end else begin
                      code_cal <= mean;
                      step     <= step_t'(mean < CODE_LOW ? DECIDE : MEASURE);
                    end
                  end else if (windows == SETTLE_WINDOWS || pinned) begin
                    misfit_low  <= out_low;
                    misfit_high <= out_high;
                    step        <= DECIDE;
                  end
                end
              PROBE:
                if (probe_done) begin
                  if (probe_beyond) begin
                    misfit_low  <= 1'b0;
                    misfit_high <= 1'b1;
                    step        <= DECIDE;
                  end else begin
                    preload      <= 1'b1;
                    preload_code <= probe_middle;
                    freeze       <= 1'b0;
                    timer        <= ACQUIRE_LIMIT;
                    quiet        <= '0;
                    stuck_seen   <= 1'b0;
                    reversed     <= 1'b0;
                    step         <= ACQUIRE;
                  end
                end
              MEASURE: begin
                // both codes inside the guard range
                if (code_high > code_cal) begin
                  diff  <= code_high - code_cal;
                  state <= TRIM;
                end else
                  state <= FAIL;
                step <= LOAD;
              end
              // A code outside 16..239 tries the neighbour band once. The band above holds f0 + 115 MHz
              // about one band step of codes lower, and f0 as much, so a top found above the band
              // carries on there without a new close.
              DECIDE: begin
                if (neighbour_tried || misfit_low == misfit_high
                    || (misfit_low && band == 0) || (misfit_high && band == 4'd15))
                  state <= FAIL;
                else begin
                  neighbour_tried <= 1'b1;
                  band            <= misfit_low ? band - 1'b1 : band + 1'b1;
                  error           <= misfit_low ? error - $signed({10'b0, band_step})
                                                : error + $signed({10'b0, band_step});
                  if (going_up && misfit_high) begin
                    code_close <= code_close > band_codes ? code_close - band_codes : '0;
                    predicted  <= 1'b1;
                  end else
                    state <= CLOSE;
                end
                step <= LOAD;
              end
              default: step <= LOAD;
            endcase

          // pump trim with the integral path frozen, word offsets of +2 and -2 MHz
          TRIM:
            case (step)
              LOAD: begin
                freeze     <= 1'b1;
                word       <= f0_active + TRIM_WORD;
                trim_minus <= 1'b0;
                timer      <= TRIM_SETTLE;
                step       <= SETTLE;
              end
              SETTLE:
                if (timer == 0) begin
                  ones  <= '0;
                  timer <= TRIM_WINDOW;
                  step  <= MEASURE;
                end
              MEASURE:
                if (timer == 0) begin
                  if (!trim_minus) begin
                    ones_raised <= ones;
                    trim_minus  <= 1'b1;
                    word        <= f0_active - TRIM_WORD;
                    timer       <= TRIM_SETTLE;
                    step        <= SETTLE;
                  end else begin
                    word  <= f0_active;
                    icp   <= trim_icp;
                    timer <= TRIM_RELAX;
                    step  <= RESTORE;
                  end
                end else
                  ones <= ones + 8'(tdc_bit);
              // the phase offset relaxes before the integral path runs again
              RESTORE:
                if (timer == 0) begin
                  freeze <= 1'b0;
                  state  <= GAIN;
                  step   <= LOAD;
                end
              default: step <= LOAD;
            endcase

          GAIN: begin
            gain_diff    <= diff;
            state        <= LOCKWAIT;
            windows      <= '0;
            lock_restart <= 1'b1;
          end

          LOCKWAIT:
            if (window_done) begin
              windows <= windows + 1'b1;
              if (steady >= 3'd3 && !saturated) begin
                state <= LOCKED;
                held  <= '0;
              end else if (windows == LOCK_WINDOWS) begin
                if (reclosing) begin
                  recovery <= 2'd2;
                  state    <= SEARCH;
                  step     <= LOAD;
                end else
                  state <= FAIL;
              end
            end

          LOCKED:
            if (chirp_refit) begin
              // the new frame leaves this band: search and calibrate again
              state <= SEARCH;
              step  <= LOAD;
            end else if (window_done) begin
              if (saturated_run >= 3'd2 || mean < CODE_LOW || mean > CODE_HIGH) begin
                lock_lost_set <= 1'b1;
                if (recovery == 2'd0) begin
                  state     <= CLOSE;
                  reclosing <= 1'b1;
                end else if (recovery == 2'd1)
                  state <= SEARCH;
                else
                  state <= FAIL;
                recovery <= recovery + 1'b1;
                step     <= LOAD;
              end else if (held == HELD_WINDOWS)
                recovery <= '0;
              else
                held <= held + 1'b1;
            end

          MANUAL: begin
            band   <= man_band;
            icp    <= man_icp;
            word   <= man_word_held;
            freeze <= 1'b0;
            if (jump_write) begin
              jump       <= 1'b1;
              jump_boost <= !no_ff;
              jump_step  <= no_ff ? '0 : 19'($signed({jump_code, 2'b00}));
            end
            if (!manual) begin
              state <= SEARCH;
              step  <= LOAD;
            end
          end

          FAIL: begin
            freeze <= 1'b1;
          end

          default: state <= IDLE;
        endcase

        if (manual && state != IDLE && state != BIAS && state != REG && state != VCO
            && state != MANUAL) begin
          state        <= MANUAL;
          band         <= man_band;
          icp          <= man_icp;
          freeze       <= 1'b0;
          preload      <= 1'b1;
          preload_code <= {man_code, 2'b00};
          word         <= man_word;
          man_word_held <= man_word;
          lock_restart <= 1'b1;
        end
      end
    end
  end

endmodule
