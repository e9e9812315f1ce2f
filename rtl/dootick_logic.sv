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
  input  logic        hit,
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
  localparam int SUM_WIDTH = $clog2(29 * CAL_SAMPLES + 1);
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
  // so the coarse weight waits one edge in a second register. A frame without a
  // Stop leaves hit as it was.
  logic [8:1]  code_q;
  logic        over_q;
  logic        hit_q;
  logic        hit_last;
  logic        mode_q;
  logic [3:0]  coarse_q;     // n + 1
  logic        over_a;
  logic        missing_a;
  logic        mode_a;
  logic [14:0] ph_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q <= '0;
      over_q <= 1'b0;
      hit_q <= 1'b0;
      hit_last <= 1'b0;
      mode_q <= 1'b0;
      coarse_q <= 4'd1;
      over_a <= 1'b0;
      missing_a <= 1'b1;
      mode_a <= 1'b0;
      ph_q <= '0;
    end else begin
      code_q <= code;
      over_q <= over;
      hit_q <= hit;
      hit_last <= hit_q;
      mode_q <= cal_en | force_en;
      coarse_q <= ones8(code_q) + 4'd1;
      over_a <= over_q;
      missing_a <= hit_q == hit_last;
      mode_a <= mode_q;
      ph_q <= ph_x;
    end
  end

  // ARC DECODE
  // The stages that changed form one arc. Seen from the previous wavefront it starts
  // there for an advance of 15 or less, and for more it ends just before it with
  // 30 - advance stages. Two sampler flops that resolve out of order leave a bubble
  // at the arc's far end, and the flag undoes it at the near end of the next arc.
  function automatic logic [14:0] rotate(input logic [14:0] bits, input logic [3:0] shift);
    int index;
    for (int r = 0; r < 15; r++) begin
      index = r + int'(shift);
      if (index >= 15) index -= 15;
      rotate[r] = bits[index];
    end
  endfunction

  function automatic logic [14:0] span(input int low, input int high);
    for (int r = 0; r < 15; r++) span[r] = (r >= low) && (r < high);
  endfunction

  // a stage number from -15 to 44, folded into the ring
  function automatic logic [3:0] wrap(input int position);
    int folded;
    folded = position < 0 ? position + 15 : position;
    if (folded >= 30) folded -= 30;
    else if (folded >= 15) folded -= 15;
    wrap = 4'(folded);
  endfunction

  // {fits, bubble, advance}
  function automatic logic [6:0] fit(input logic [14:0] arc);
    int ones;
    ones = int'(ones15(arc));
    fit = '0;
    if (ones == 15) fit = {2'b10, 5'd15};
    else if (ones == 0) fit = {2'b10, 5'd0};
    else if (arc == span(0, ones)) fit = {2'b10, 5'(ones)};
    else if (arc == (span(0, ones - 1) | (15'd1 << ones))) fit = {2'b11, 5'(ones)};
    else if (arc == span(15 - ones, 15)) fit = {2'b10, 5'(30 - ones)};
    else if (arc == ((15'd1 << (14 - ones)) | span(16 - ones, 15))) fit = {2'b11, 5'(30 - ones)};
    else if (ones == 13 && arc == span(1, 14)) fit = {2'b11, 5'd15};
  endfunction

  // the arc's last stage followed by an unchanged one, and its first stage after one
  function automatic logic [3:0] last_end(input logic [14:0] arc);
    last_end = '0;
    for (int r = 0; r < 15; r++)
      if (arc[r] && !arc[r == 14 ? 0 : r + 1]) last_end = 4'(r);
  endfunction

  function automatic logic [3:0] first_start(input logic [14:0] arc);
    first_start = '0;
    for (int r = 14; r >= 0; r--)
      if (arc[r] && !arc[r == 0 ? 14 : r - 1]) first_start = 4'(r);
  endfunction

  logic [3:0]  wavefront;
  logic        bubble;
  logic        guess_long;   // the next arc that fits nothing is read as long
  logic [14:0] arc_here;
  logic        fits_here, fits_behind, fits_ahead;
  logic        bubble_here, bubble_behind, bubble_ahead;
  logic [4:0]  advance_here, advance_behind, advance_ahead;
  logic [3:0]  ones_here;
  logic        locked;
  logic [4:0]  count;
  logic [3:0]  wavefront_next;
  logic        bubble_next;

  // An arc that fits one stage either side of the wavefront is read from there. One
  // that fits nothing is counted short, then long on the next miss, with the
  // wavefront put after its end or at its start, so that the decode locks again.
  assign arc_here = rotate(ph_q, wavefront);
  assign {fits_here, bubble_here, advance_here} = fit(arc_here ^ (bubble ? 15'h4001 : 15'h0000));
  assign {fits_behind, bubble_behind, advance_behind} = fit(rotate(ph_q, wrap(int'(wavefront) - 1)));
  assign {fits_ahead, bubble_ahead, advance_ahead} = fit(rotate(ph_q, wrap(int'(wavefront) + 1)));
  assign ones_here = ones15(arc_here);
  assign locked = fits_here || fits_behind || fits_ahead;

  always_comb begin
    if (ph_q == '0) begin
      count = '0;
      wavefront_next = wavefront;
      bubble_next = bubble;
    end else if (fits_here) begin
      count = advance_here;
      wavefront_next = wrap(int'(wavefront) + int'(advance_here));
      bubble_next = bubble_here;
    end else if (fits_behind) begin
      count = advance_behind;
      wavefront_next = wrap(int'(wavefront) - 1 + int'(advance_behind));
      bubble_next = bubble_behind;
    end else if (fits_ahead) begin
      count = advance_ahead;
      wavefront_next = wrap(int'(wavefront) + 1 + int'(advance_ahead));
      bubble_next = bubble_ahead;
    end else if (guess_long) begin
      count = 5'd30 - 5'(ones_here);
      wavefront_next = wrap(int'(wavefront) + int'(first_start(arc_here)));
      bubble_next = 1'b0;
    end else begin
      count = 5'(ones_here);
      wavefront_next = wrap(int'(wavefront) + int'(last_end(arc_here)) + 1);
      bubble_next = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wavefront <= '0;
      bubble <= 1'b0;
      guess_long <= 1'b0;
    end else begin
      wavefront <= wavefront_next;
      bubble <= bubble_next;
      if (ph_q != '0) guess_long <= !locked && !guess_long;
    end
  end

  // RECOMBINE
  // dout = (n + 2) - 1 - G (count - N2), with G N2 kept as a precomputed offset.
  // Because G resets to zero and must be loaded, ready rises no sooner than 14
  // edges after reset, long after the pipeline has filled.
  logic [19:0] offset;       // G N2, Q4.16
  logic        ready;
  logic        loaded;
  logic [20:0] gain_term;    // G count, Q5.16
  logic signed [22:0] level; // cells, Q6.16
  logic signed [14:0] rounded;

  assign gain_term = g * count;
  assign level = $signed({3'b000, coarse_q, 16'h0000}) + $signed({3'b000, offset})
                 - $signed({2'b00, gain_term});
  assign rounded = 15'((level + 23'sd128) >>> 8);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout <= '0;
      valid <= 1'b0;
    end else begin
      if (rounded < 0) dout <= 12'd0;
      else if (rounded > 15'sd4095) dout <= 12'hfff;
      else dout <= rounded[11:0];
      valid <= ready && !over_a && !missing_a && !mode_a;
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
