`timescale 1ns / 1ps

// Frame generator. A frame is eight segments of a 10 MHz ramp over 3000 cycles, each ending in
// a 5 MHz jump that carries a feed-forward code step and the gain boost, or from the second frame
// on the code stored at that point of the previous frame. The jump reaches the integral path one
// cycle ahead of the word, so the code arrives at the DAC five cycles before the new division. At
// the frame wrap the word and the code slew back over 256 cycles without boost, and a frame
// write takes effect there: a new f0 clears the store and starts from a code interpolated from
// the calibration, or asks for a new band search when the band's usable fine range cannot hold
// the new frame.

module jc_chirp (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               chirp,
  input  logic               no_ff,
  input  logic [20:0]        f0,
  input  logic               pending,
  input  logic [20:0]        f0_new,
  input  logic [17:0]        code,
  input  logic               lock_ok,
  input  logic [20:0]        f0_cal,
  input  logic [17:0]        code_cal,
  input  logic [17:0]        diff,
  output logic [20:0]        word,
  output logic               jump,
  output logic               jump_boost,
  output logic signed [18:0] jump_step,
  output logic               adopt,
  output logic               refit,
  output logic               restart,
  output logic               settling,
  output logic               running,
  output logic [2:0]         segment,
  output logic signed [18:0] ramp_window
);

  // 2^-32 of N per cycle for 10 MHz in 3000 cycles, and 15 MHz a segment
  localparam logic [31:0] RAMP_STEP    = 32'd95444;
  localparam logic [31:0] SEGMENT_STEP = 32'd429496730;
  localparam logic [11:0] LAST_CYCLE   = 12'd2999;
  localparam logic [17:0] USABLE_LOW   = 18'd88 << 10;
  localparam logic [17:0] USABLE_HIGH  = 18'd180 << 10;

  typedef enum logic [1:0] {HOLD, SLEW, SETTLE, RAMP} phase_t;

  phase_t             phase, after_slew;
  logic [11:0]        cycle;
  logic [7:0]         slew_cycle;
  logic [31:0]        offset, segment_base;
  logic [17:0]        store [8];
  logic [7:0]         valid;
  logic [20:0]        target_word;
  logic signed [21:0] word_step;
  logic signed [18:0] code_step, code_last;

  logic [17:0]        feed_forward, ramp_code;
  logic [18:0]        slope;
  logic [20:0]        frame_f0;
  logic signed [21:0] frequency_offset;
  logic signed [41:0] product;
  logic signed [23:0] interpolated;
  logic               fits;
  logic [17:0]        start_code;
  logic signed [19:0] slew_total;
  logic [2:0]         next_segment;
  logic [31:0]        offset_next;
  logic [16:0]        ramp_word;

  // Steps follow the measured 115 MHz difference: 5/115 is 2849/2^16 and one word LSB is
  // 85482/2^16 of diff/2^16 codes. The ramp per 128-cycle window is 128/3000, or 2796/2^16.
  assign feed_forward = 18'((36'(diff) * 36'd2849) >> 16);
  assign ramp_code    = feed_forward << 1;
  assign slope        = 19'((37'(diff) * 37'd85482) >> 16);
  assign ramp_window  = phase == RAMP ? 19'((36'(ramp_code) * 36'd2796) >> 16) : '0;

  // Interpolated start code and frame fit. Outside codes 88 to 180 the fine curve's local gain
  // falls below 0.7 of the calibrated average, and there the jumps' feed-forward and the
  // quantization cancelling no longer match the oscillator.
  assign frame_f0         = pending ? f0_new : f0;
  assign frequency_offset = $signed({1'b0, frame_f0}) - $signed({1'b0, f0_cal});
  assign product          = 42'(frequency_offset) * $signed({1'b0, slope});
  assign interpolated     = $signed({6'b0, code_cal}) + 24'(product >>> 16);
  assign fits = interpolated >= $signed({6'b0, USABLE_LOW})
             && interpolated + $signed({6'b0, diff}) <= $signed({6'b0, USABLE_HIGH});

  assign start_code = !pending && valid[0] ? store[0]
                    : interpolated < 0 ? '0
                    : interpolated > 24'sh3FFFF ? '1
                    : interpolated[17:0];

  assign slew_total   = $signed({2'b0, start_code}) - $signed({2'b0, code});
  assign next_segment = segment + 1'b1;
  assign offset_next  = offset + RAMP_STEP;
  assign ramp_word    = 17'(({1'b0, offset_next} + 33'h8000) >> 16);

  assign settling = phase == SETTLE;
  assign running  = chirp && phase != HOLD;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= HOLD;
      after_slew   <= HOLD;
      cycle        <= '0;
      slew_cycle   <= '0;
      offset       <= '0;
      segment_base <= '0;
      segment      <= '0;
      valid        <= '0;
      for (int index = 0; index < 8; index++)
        store[index] <= '0;
      word         <= '0;
      target_word  <= '0;
      word_step    <= '0;
      code_step    <= '0;
      code_last    <= '0;
      jump         <= 1'b0;
      jump_boost   <= 1'b0;
      jump_step    <= '0;
      adopt        <= 1'b0;
      refit        <= 1'b0;
      restart      <= 1'b0;
    end else begin
      jump       <= 1'b0;
      jump_boost <= 1'b0;
      adopt      <= 1'b0;
      refit      <= 1'b0;
      restart    <= 1'b0;

      if (!enable) begin
        phase   <= HOLD;
        segment <= '0;
        valid   <= '0;
        word    <= f0;
      end else begin
        case (phase)
          HOLD: begin
            if (pending) begin
              if (fits) begin
                adopt       <= 1'b1;
                valid       <= '0;
                phase       <= SLEW;
                after_slew  <= SETTLE;
                slew_cycle  <= '0;
                target_word <= f0_new;
                word_step   <= ($signed({1'b0, f0_new}) - $signed({1'b0, word})) >>> 5;
                code_step   <= 19'(slew_total >>> 5);
                code_last   <= 19'(slew_total - ((slew_total >>> 5) * 20'sd31));
              end else
                refit <= 1'b1;
            end else if (chirp) begin
              phase        <= RAMP;
              cycle        <= '0;
              segment      <= '0;
              offset       <= '0;
              segment_base <= '0;
            end
          end

          SLEW: begin
            slew_cycle <= slew_cycle + 1'b1;
            if (slew_cycle[2:0] == 3'd6) begin
              jump      <= 1'b1;
              jump_step <= slew_cycle[7:3] == 5'd31 ? code_last : code_step;
            end
            if (slew_cycle[2:0] == 3'd7)
              word <= slew_cycle[7:3] == 5'd31 ? target_word : 21'($signed({1'b0, word}) + word_step);
            if (slew_cycle == 8'd255) begin
              if (after_slew == SETTLE)
                restart <= 1'b1;
              phase        <= after_slew;
              cycle        <= '0;
              segment      <= '0;
              offset       <= '0;
              segment_base <= '0;
            end
          end

          SETTLE:
            if (lock_ok)
              phase <= phase_t'(chirp ? RAMP : HOLD);

          RAMP: begin
            offset <= offset_next;
            cycle  <= cycle + 1'b1;
            if (cycle[2:0] == 3'd7 && cycle != LAST_CYCLE)
              word <= f0 + 21'(ramp_word);

            // end of a segment: store its start code, then jump
            if (cycle == LAST_CYCLE - 1'b1) begin
              store[segment] <= code > ramp_code ? code - ramp_code : '0;
              valid[segment] <= 1'b1;
              if (segment != 3'd7 && !no_ff) begin
                jump       <= 1'b1;
                jump_boost <= 1'b1;
                jump_step  <= valid[next_segment]
                              ? 19'($signed({1'b0, store[next_segment]}) - $signed({1'b0, code}))
                              : $signed({1'b0, feed_forward});
              end
            end

            if (cycle == LAST_CYCLE) begin
              cycle <= '0;
              if (segment != 3'd7) begin
                segment      <= next_segment;
                segment_base <= segment_base + SEGMENT_STEP;
                offset       <= segment_base + SEGMENT_STEP;
                word         <= f0 + 21'((segment_base + SEGMENT_STEP + 32'h8000) >> 16);
              end else if (pending && !fits) begin
                refit <= 1'b1;
                phase <= HOLD;
              end else begin
                // frame wrap
                if (pending) begin
                  adopt <= 1'b1;
                  valid <= '0;
                end
                phase       <= SLEW;
                after_slew  <= phase_t'(pending || !valid[0] ? SETTLE : chirp ? RAMP : HOLD);
                slew_cycle  <= '0;
                target_word <= frame_f0;
                word_step   <= ($signed({1'b0, frame_f0}) - $signed({1'b0, word})) >>> 5;
                code_step   <= 19'(slew_total >>> 5);
                code_last   <= 19'(slew_total - ((slew_total >>> 5) * 20'sd31));
              end
            end
          end

          default: phase <= HOLD;
        endcase
      end
    end
  end

endmodule
