// Retiming, recombination and gain calibration for the Dootick converter.
`timescale 1ns / 1ps

module dootick_logic #(
  parameter int CAL_SAMPLES = 256,  // power of two
  parameter int SETTLE = 8,         // samples dropped after each switch
  parameter int DIFF_MIN = 384,     // counts per cell, 4.8
  parameter int DIFF_MAX = 1536     // counts per cell, 4.8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [8:1]  code,
  input  logic        over,
  input  logic [14:0] ph_x,
  input  logic [15:0] g_in,
  input  logic [11:0] n2_in,
  input  logic        cal_load,
  input  logic        cal_start,
  output logic        cal_en,
  output logic        force_en,
  output logic        force_sel,
  output logic [11:0] dout,
  output logic        valid,
  output logic [15:0] g,
  output logic [11:0] n2,
  output logic        cal_done,
  output logic        cal_fail
);

  // SIZES
  localparam int CAL_SHIFT = $clog2(CAL_SAMPLES);
  localparam int SUM_WIDTH = $clog2(15 * CAL_SAMPLES + 1);
  localparam int STEP_WIDTH = $clog2(CAL_SAMPLES + SETTLE + 2) + 1;
  localparam int DIVIDEND_WIDTH = CAL_SHIFT + 18;
  localparam int DIVIDE_STEPS_WIDTH = $clog2(DIVIDEND_WIDTH + 1);
  localparam int DIFF_LOW = (CAL_SAMPLES * DIFF_MIN + 127) / 128;
  localparam int DIFF_HIGH = (CAL_SAMPLES * DIFF_MAX) / 128;
  localparam logic [DIVIDEND_WIDTH-1:0] GAIN_NUMERATOR = DIVIDEND_WIDTH'(2 * CAL_SAMPLES) << 16;

  // Counting the samples that reach the ph_x register after a switch: the
  // switch edge, the sample's own clk edge and its ph_x edge, then SETTLE more.
  localparam logic [STEP_WIDTH-1:0] SETTLE_WAIT = STEP_WIDTH'(SETTLE + 1);
  localparam logic [STEP_WIDTH-1:0] LAST_SAMPLE = STEP_WIDTH'(CAL_SAMPLES - 1);

  // CALIBRATION STATES
  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] SETTLE_TAP2 = 3'd1;
  localparam logic [2:0] SUM_TAP2 = 3'd2;
  localparam logic [2:0] SETTLE_TAP4 = 3'd3;
  localparam logic [2:0] SUM_TAP4 = 3'd4;
  localparam logic [2:0] CHECK = 3'd5;
  localparam logic [2:0] DIVIDE = 3'd6;
  localparam logic [2:0] FINISH = 3'd7;

  function automatic logic [3:0] ones8(input logic [7:0] bits);
    ones8 = 4'd0;
    for (int i = 0; i < 8; i++) ones8 = ones8 + 4'(bits[i]);
  endfunction

  function automatic logic [3:0] ones15(input logic [14:0] bits);
    ones15 = 4'd0;
    for (int i = 0; i < 15; i++) ones15 = ones15 + 4'(bits[i]);
  endfunction

  // RETIME AND ALIGN
  // The code of sample k is registered at clk edge k, its ph_x only at edge k + 1,
  // so the coarse weight waits one edge in a second register.
  logic [8:1]  code_q;
  logic        over_q;
  logic        mode_q;
  logic [3:0]  coarse_q;     // n + 1
  logic        over_a;
  logic        mode_a;
  logic [14:0] ph_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q <= '0;
      over_q <= 1'b0;
      mode_q <= 1'b0;
      coarse_q <= 4'd1;
      over_a <= 1'b0;
      mode_a <= 1'b0;
      ph_q <= '0;
    end else begin
      code_q <= code;
      over_q <= over;
      mode_q <= cal_en | force_en;
      coarse_q <= ones8(code_q) + 4'd1;
      over_a <= over_q;
      mode_a <= mode_q;
      ph_q <= ph_x;
    end
  end

  logic [3:0] count;
  assign count = ones15(ph_q);

  // RECOMBINE
  // dout = (n + 2) - 1 - G (count - N2), with G N2 kept as a precomputed offset.
  // Because G resets to zero and must be loaded, ready rises no sooner than 14
  // edges after reset, long after the pipeline has filled.
  logic [19:0] offset;       // G N2, Q4.16
  logic        ready;
  logic        loaded;
  logic [19:0] gain_term;    // G count, Q4.16
  logic signed [22:0] level; // cells, Q6.16
  logic signed [14:0] rounded;

  assign gain_term = g * count;
  assign level = $signed({3'b000, coarse_q, 16'h0000}) + $signed({3'b000, offset})
                 - $signed({3'b000, gain_term});
  assign rounded = 15'((level + 23'sd128) >>> 8);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout <= '0;
      valid <= 1'b0;
    end else begin
      if (rounded < 0) dout <= 12'd0;
      else if (rounded > 15'sd4095) dout <= 12'hfff;
      else dout <= rounded[11:0];
      valid <= ready && !over_a && !mode_a;
    end
  end

  // OFFSET MULTIPLIER
  // Shift and add over twelve cycles, restarted whenever G or N2 changes.
  logic        coefficients_new;
  logic [27:0] product;      // Q4.24
  logic [27:0] multiplicand;
  logic [11:0] multiplier;
  logic [3:0]  multiply_steps;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      product <= '0;
      multiplicand <= '0;
      multiplier <= '0;
      multiply_steps <= '0;
      offset <= '0;
      ready <= 1'b0;
    end else if (coefficients_new) begin
      product <= '0;
      multiplicand <= {12'h000, g};
      multiplier <= n2;
      multiply_steps <= 4'd12;
      ready <= 1'b0;
    end else if (multiply_steps != 4'd0) begin
      if (multiplier[0]) product <= product + multiplicand;
      multiplicand <= multiplicand << 1;
      multiplier <= multiplier >> 1;
      multiply_steps <= multiply_steps - 4'd1;
    end else if (loaded && !ready) begin
      offset <= 20'((product + 28'd128) >> 8);
      ready <= 1'b1;
    end
  end

  // CALIBRATION
  logic [2:0]                  state;
  logic [STEP_WIDTH-1:0]       step;
  logic [SUM_WIDTH-1:0]        sum_tap2;
  logic [SUM_WIDTH-1:0]        sum_tap4;
  logic [SUM_WIDTH:0]          difference;
  logic [SUM_WIDTH:0]          remainder;
  logic [SUM_WIDTH+1:0]        remainder_shifted;
  logic [DIVIDEND_WIDTH-1:0]   dividend;
  logic [DIVIDEND_WIDTH-1:0]   quotient;
  logic [DIVIDE_STEPS_WIDTH-1:0] divide_steps;
  logic [SUM_WIDTH+8:0]        n2_scaled;
  logic                        in_band;

  assign difference = {1'b0, sum_tap4} - {1'b0, sum_tap2};
  assign in_band = (sum_tap4 >= sum_tap2)
                   && (difference >= DIFF_LOW) && (difference <= DIFF_HIGH);
  assign remainder_shifted = {remainder, dividend[DIVIDEND_WIDTH-1]};
  assign n2_scaled = ({sum_tap2, 8'h00} + (SUM_WIDTH+9)'(CAL_SAMPLES / 2)) >> CAL_SHIFT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      step <= '0;
      sum_tap2 <= '0;
      sum_tap4 <= '0;
      remainder <= '0;
      dividend <= '0;
      quotient <= '0;
      divide_steps <= '0;
      cal_en <= 1'b0;
      force_en <= 1'b0;
      force_sel <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      g <= '0;
      n2 <= '0;
      loaded <= 1'b0;
      coefficients_new <= 1'b0;
    end else begin
      coefficients_new <= 1'b0;
      case (state)
        IDLE: begin
          if (cal_start) begin
            state <= SETTLE_TAP2;
            step <= SETTLE_WAIT;
            sum_tap2 <= '0;
            sum_tap4 <= '0;
            cal_en <= 1'b1;
            force_en <= 1'b1;
            force_sel <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
          end else if (cal_load) begin
            g <= g_in;
            n2 <= n2_in;
            loaded <= 1'b1;
            coefficients_new <= 1'b1;
          end
        end

        SETTLE_TAP2: begin
          if (step == '0) state <= SUM_TAP2;
          else step <= step - 1'b1;
        end

        SUM_TAP2: begin
          sum_tap2 <= sum_tap2 + SUM_WIDTH'(count);
          if (step == LAST_SAMPLE) begin
            state <= SETTLE_TAP4;
            step <= SETTLE_WAIT;
            force_sel <= 1'b1;
          end else step <= step + 1'b1;
        end

        SETTLE_TAP4: begin
          if (step == '0) state <= SUM_TAP4;
          else step <= step - 1'b1;
        end

        SUM_TAP4: begin
          sum_tap4 <= sum_tap4 + SUM_WIDTH'(count);
          if (step == LAST_SAMPLE) begin
            state <= CHECK;
            cal_en <= 1'b0;
            force_en <= 1'b0;
            force_sel <= 1'b0;
          end else step <= step + 1'b1;
        end

        // Rounding comes from adding half the divisor to the dividend.
        CHECK: begin
          if (in_band) begin
            state <= DIVIDE;
            remainder <= '0;
            dividend <= GAIN_NUMERATOR + DIVIDEND_WIDTH'(difference >> 1);
            quotient <= '0;
            divide_steps <= DIVIDE_STEPS_WIDTH'(DIVIDEND_WIDTH);
          end else begin
            state <= FINISH;
            cal_fail <= 1'b1;
          end
        end

        DIVIDE: begin
          if (divide_steps == '0) begin
            state <= FINISH;
            g <= (quotient > DIVIDEND_WIDTH'(16'hffff)) ? 16'hffff : quotient[15:0];
            n2 <= (n2_scaled > (SUM_WIDTH+9)'(12'hfff)) ? 12'hfff : n2_scaled[11:0];
            loaded <= 1'b1;
            coefficients_new <= 1'b1;
          end else begin
            if (remainder_shifted >= {1'b0, difference}) begin
              remainder <= (SUM_WIDTH+1)'(remainder_shifted - {1'b0, difference});
              quotient <= {quotient[DIVIDEND_WIDTH-2:0], 1'b1};
            end else begin
              remainder <= remainder_shifted[SUM_WIDTH:0];
              quotient <= {quotient[DIVIDEND_WIDTH-2:0], 1'b0};
            end
            dividend <= dividend << 1;
            divide_steps <= divide_steps - 1'b1;
          end
        end

        FINISH: begin
          state <= IDLE;
          cal_done <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
