// Retiming, recombination and gain calibration for the Dootick converter.
`timescale 1ns / 1ps

module dootick_logic #(
  parameter int CAL_SAMPLES = 256,  // power of two, 4 or more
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
  localparam int SUM_BITS = $clog2(29 * CAL_SAMPLES + 1);
  localparam int SUM_WIDTH = SUM_BITS < 9 ? 9 : SUM_BITS;
  localparam int SUM_LOW = 7;                 // low part of the split sum accumulators
  localparam int TRIAL_WIDTH = SUM_WIDTH + 2;  // shifted remainder of the divider
  localparam int STEP_WIDTH = $clog2(CAL_SAMPLES + SETTLE + 2) + 1;
  localparam int DIVIDEND_WIDTH = CAL_SHIFT + 18;
  localparam int DIVIDE_STEPS_WIDTH = $clog2(DIVIDEND_WIDTH + 1);
  localparam int DIFF_LOW = (CAL_SAMPLES * DIFF_MIN + 127) / 128;
  localparam int DIFF_HIGH = (CAL_SAMPLES * DIFF_MAX) / 128;
  localparam logic [DIVIDEND_WIDTH-1:0] GAIN_NUMERATOR = DIVIDEND_WIDTH'(2 * CAL_SAMPLES) << 16;
  localparam int LEVEL_WIDTH = 24;            // level + 1/2 in Q7.16, two's complement
  localparam int PRODUCT_WIDTH = 32;          // G N2 + rounding, Q4.24

  // Edges from a sample's code register to its count register, and the calibration's
  // count tags that cover them beyond the edge at which the count used to be summed.
  localparam int COUNT_EDGE = 9;
  localparam int TAKE_DELAY = COUNT_EDGE - 1;

  // Counting the samples that reach the ph_x register after a switch: the
  // switch edge, the sample's own clk edge and its ph_x edge, then SETTLE more.
  localparam logic [STEP_WIDTH-1:0] SETTLE_WAIT = STEP_WIDTH'(SETTLE + 1);
  localparam logic [STEP_WIDTH-1:0] LAST_SAMPLE = STEP_WIDTH'(CAL_SAMPLES - 1);
  localparam logic [STEP_WIDTH-1:0] DRAIN_WAIT = STEP_WIDTH'(TAKE_DELAY + 1);

  // CALIBRATION STATES
  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] SETTLE_TAP2 = 4'd1;
  localparam logic [3:0] SUM_TAP2 = 4'd2;
  localparam logic [3:0] SETTLE_TAP4 = 4'd3;
  localparam logic [3:0] SUM_TAP4 = 4'd4;
  localparam logic [3:0] DRAIN = 4'd5;
  localparam logic [3:0] DIFFERENCE_LOW = 4'd6;
  localparam logic [3:0] DIFFERENCE_HIGH = 4'd7;
  localparam logic [3:0] BAND = 4'd8;
  localparam logic [3:0] CHECK = 4'd9;
  localparam logic [3:0] DIVIDE = 4'd10;
  localparam logic [3:0] SATURATE = 4'd11;
  localparam logic [3:0] FINISH = 4'd12;

  // popcounts of five bits as a table, which maps to shallower logic than an adder tree
  function automatic logic [95:0] ones_table();
    ones_table = '0;
    for (int v = 0; v < 32; v++)
      for (int i = 0; i < 5; i++) ones_table[3 * v +: 3] = ones_table[3 * v +: 3] + 3'((v >> i) & 1);
  endfunction

  localparam logic [95:0] ONES = ones_table();

  function automatic logic [2:0] ones5(input logic [4:0] bits);
    ones5 = ONES[3 * bits +: 3];
  endfunction

  // RETIME AND ALIGN
  // The code of sample k is registered at clk edge k, its ph_x only at edge k + 1.
  // A frame without a Stop leaves hit as it was. Everything that the count meets
  // later waits for it in the delay lines below.
  logic [8:1]  code_q;
  logic        over_q;
  logic        hit_q;
  logic        hit_last;
  logic        mode_q;
  logic [2:0]  ones_low, ones_high;
  logic [3:0]  coarse;           // n + 1
  logic [14:0] ph_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q <= '0;
      over_q <= 1'b0;
      hit_q <= 1'b0;
      hit_last <= 1'b0;
      mode_q <= 1'b0;
      ones_low <= '0;
      ones_high <= '0;
      coarse <= 4'd1;
      ph_q <= '0;
    end else begin
      code_q <= code;
      over_q <= over;
      hit_q <= hit;
      hit_last <= hit_q;
      mode_q <= cal_en | force_en;
      ones_low <= ones5({1'b0, code_q[4:1]});
      ones_high <= ones5({1'b0, code_q[8:5]});
      coarse <= 4'(({1'b0, ones_low, 1'b1} + {1'b0, ones_high, 1'b1}) >> 1);
      ph_q <= ph_x;
    end
  end

  // {over, missing Stop, calibration mode} from edge 1 to edge 14, coarse from edge 2 to 8
  logic [13:0][2:0] flags_line;
  logic [6:1][3:0]  coarse_line;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flags_line <= {14{3'b010}};
      coarse_line <= {6{4'd1}};
    end else begin
      flags_line <= {flags_line[12:0], {over_q, hit_q == hit_last, mode_q}};
      coarse_line <= {coarse_line[5:1], coarse};
    end
  end

  // ARC DECODE
  // The stages that changed form one arc. Seen from the previous wavefront it starts
  // there for an advance of 15 or less, and for more it ends just before it with
  // 30 - advance stages. Two sampler flops that resolve out of order leave a bubble
  // at the arc's far end, and the flag undoes it at the near end of the next arc.
  function automatic logic [14:0] rotate(input logic [14:0] bits, input int shift);
    int index;
    for (int r = 0; r < 15; r++) begin
      index = r + shift;
      if (index >= 15) index -= 15;
      rotate[r] = bits[index];
    end
  endfunction

  function automatic int ring(input int position);
    ring = ((position % 15) + 15) % 15;
  endfunction

  // Shapes of an arc of q changed stages, q = p + shift, from the thermometer and the
  // one-hot code of p (index j + GUARD holds p > j and p == j): a run from the
  // wavefront, the same with a bubble, a run up to it and the same with a bubble.
  localparam int GUARD = 4;

  function automatic logic [3:0][14:0] shapes(input logic [22:0] above, input logic [22:0] at,
                                             input int shift);
    for (int j = 0; j < 15; j++) begin
      shapes[3][j] = above[j - shift + GUARD];
      shapes[2][j] = above[j + 1 - shift + GUARD] | at[j - shift + GUARD];
      shapes[1][j] = above[14 - j - shift + GUARD];
      shapes[0][j] = at[14 - j - shift + GUARD] | above[15 - j - shift + GUARD];
    end
  endfunction

  // Matches of an arc against its shapes, {run, run with bubble, run up to the
  // wavefront, the same with bubble, thirteen stages short of both ends}
  function automatic logic [4:0] shape_matches(input logic [14:0] arc, input logic [3:0][14:0] shape);
    shape_matches = {arc == shape[3], arc == shape[2], arc == shape[1], arc == shape[0],
               arc == 15'b011111111111110};
  endfunction

  // {fits, bubble, kind}: kind 0 advances 0, 1 advances 15, 2 advances q and 3 advances 30 - q.
  // counts holds q == 15, q == 0 and q == 13.
  function automatic logic [3:0] fit(input logic [4:0] match, input logic [2:0] counts);
    fit = '0;
    if (counts[2]) fit = 4'b1001;
    else if (counts[1]) fit = 4'b1000;
    else if (match[4]) fit = 4'b1010;
    else if (match[3]) fit = 4'b1110;
    else if (match[2]) fit = 4'b1011;
    else if (match[1]) fit = 4'b1111;
    else if (counts[0] && match[0]) fit = 4'b1101;
  endfunction

  // the stages q after and q before stage r, q = p + shift
  function automatic logic [7:0] reach(input int r, input logic [3:0] p, input int shift);
    reach = '0;
    for (int v = 0; v < 16; v++)
      if (p == 4'(v)) reach = {4'(ring(r + v + shift)), 4'(ring(r - v - shift))};
  endfunction

  // the wavefront that a fit of the given kind leads to
  function automatic logic [3:0] leads_to(input logic [1:0] kind, input int r, input logic [7:0] reached);
    case (kind)
      2'd2: leads_to = reached[7:4];
      2'd3: leads_to = reached[3:0];
      default: leads_to = 4'(r);
    endcase
  endfunction

  // The wavefront loop only looks up the next {wavefront, bubble flag, long guess}
  // in a table that was filled one edge earlier for every state, so the popcount,
  // the template compares and the advance lie outside it. Edges count from the
  // sample's code register.
  logic [14:0] ph_1, ph_2, ph_3;
  logic [2:0][2:0] ph_ones;
  logic [3:0]  ones_2, ones_3, ones_4, ones_5;
  logic [22:0] above_3, at_3;            // thermometer and one-hot code of the popcount
  logic [2:0][2:0] counts_4;             // q == 15, 0, 13 for q = p - 2, p, p + 2
  logic        changed_1, changed_2, changed_3, changed_4, changed_5, changed_6;
  logic [14:0][4:0] plain_match, masked_match;
  logic [14:0][1:0] flipped_4, flipped_5;  // the bubble flag's two stages, as sampled
  logic [14:0][2:0] shift_3;             // one-hot: the flip takes two, keeps, adds two
  logic [14:0][7:0] plain_reach, masked_reach;
  logic [14:0]      rise_4, fall_4;
  logic [14:0][7:0] plain, masked;       // {fit, wavefront} seen from each stage
  logic [14:0][3:0] start_at, end_after;
  logic [5:0][4:0]  advances_5;          // q and 30 - q for q = p - 2, p, p + 2
  logic [4:0]  long_6, short_6;
  logic [59:0][5:0] next_state;          // {wavefront, bubble, long guess} by state
  logic [29:0][5:0] counted;             // {locked, count} by wavefront and bubble

  logic [3:0]  wavefront;
  logic        bubble;
  logic        guess_long;   // the next arc that fits nothing is read as long
  logic        locked;
  logic [4:0]  count;
  logic [5:0]  state_now;
  logic [5:0]  counted_now;
  logic [5:0]  counted_8;
  logic        guess_8;
  logic [4:0]  long_7, short_7;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph_1 <= '0;
      ph_2 <= '0;
      ph_3 <= '0;
      ph_ones <= '0;
      ones_2 <= '0;
      ones_3 <= '0;
      ones_4 <= '0;
      ones_5 <= '0;
      above_3 <= '0;
      at_3 <= '0;
      shift_3 <= '0;
      plain_reach <= '0;
      masked_reach <= '0;
      counts_4 <= '0;
      changed_1 <= 1'b0;
      changed_2 <= 1'b0;
      changed_3 <= 1'b0;
      changed_4 <= 1'b0;
      changed_5 <= 1'b0;
      changed_6 <= 1'b0;
      plain_match <= '0;
      masked_match <= '0;
      flipped_4 <= '0;
      flipped_5 <= '0;
      rise_4 <= '0;
      fall_4 <= '0;
      plain <= '0;
      masked <= '0;
      start_at <= '0;
      end_after <= '0;
      advances_5 <= '0;
      long_6 <= '0;
      short_6 <= '0;
      next_state <= '0;
      counted <= '0;
    end else begin
      // edge 2: popcount in three parts
      ph_1 <= ph_q;
      changed_1 <= ph_q != '0;
      for (int part = 0; part < 3; part++) ph_ones[part] <= ones5(ph_q[5 * part +: 5]);

      // edge 3
      ph_2 <= ph_1;
      changed_2 <= changed_1;
      ones_2 <= 4'(ph_ones[0]) + 4'(ph_ones[1]) + 4'(ph_ones[2]);

      // edge 4
      ph_3 <= ph_2;
      changed_3 <= changed_2;
      ones_3 <= ones_2;
      for (int j = 0; j < 23; j++) begin
        above_3[j] <= int'(ones_2) > j - GUARD;
        at_3[j] <= int'(ones_2) == j - GUARD;
      end
      for (int r = 0; r < 15; r++)
        case ({ph_2[r], ph_2[ring(r - 1)]})
          2'b11: shift_3[r] <= 3'b001;
          2'b00: shift_3[r] <= 3'b100;
          default: shift_3[r] <= 3'b010;
        endcase

      // edge 5: every stage as the wavefront. Flipping the bubble flag's two stages
      // changes the count by two, or leaves it.
      changed_4 <= changed_3;
      ones_4 <= ones_3;
      for (int shift = -2; shift <= 2; shift += 2)
        counts_4[shift / 2 + 1] <= {at_3[15 - shift + GUARD], at_3[-shift + GUARD], at_3[13 - shift + GUARD]};
      for (int r = 0; r < 15; r++) begin
        logic [14:0] arc;
        logic [2:0]  shift;
        arc = rotate(ph_3, r);
        shift = shift_3[r];
        plain_match[r] <= shape_matches(arc, shapes(above_3, at_3, 0));
        flipped_4[r] <= {arc[0], arc[14]};
        masked_match[r] <= shape_matches(arc ^ 15'h4001,
                                         shapes(above_3, at_3, -2) & {60{shift[0]}}
                                         | shapes(above_3, at_3, 0) & {60{shift[1]}}
                                         | shapes(above_3, at_3, 2) & {60{shift[2]}});
        plain_reach[r] <= reach(r, ones_3, 0);
        masked_reach[r] <= reach(r, ones_3, -2) & {8{shift[0]}} | reach(r, ones_3, 0) & {8{shift[1]}}
                           | reach(r, ones_3, 2) & {8{shift[2]}};
        rise_4[r] <= ph_3[r] && !ph_3[ring(r - 1)];
        fall_4[r] <= ph_3[r] && !ph_3[ring(r + 1)];
      end

      // edge 6: fits and the wavefronts they lead to
      changed_5 <= changed_4;
      ones_5 <= ones_4;
      flipped_5 <= flipped_4;
      for (int shift = -2; shift <= 2; shift += 2) begin
        advances_5[shift + 3] <= 5'(ones_4) + 5'(shift);
        advances_5[shift + 2] <= 5'd30 - 5'(ones_4) - 5'(shift);
      end
      for (int r = 0; r < 15; r++) begin
        logic [3:0] fitted;
        fitted = fit(plain_match[r], counts_4[1]);
        plain[r] <= {fitted, leads_to(fitted[1:0], r, plain_reach[r])};
        case (flipped_4[r])
          2'b11: fitted = fit(masked_match[r], counts_4[0]);
          2'b00: fitted = fit(masked_match[r], counts_4[2]);
          default: fitted = fit(masked_match[r], counts_4[1]);
        endcase
        masked[r] <= {fitted, leads_to(fitted[1:0], r, masked_reach[r])};
        // first stage of an arc at or after r, and the stage after the last end
        // before r, read as the arc's first_start and last_end from r
        start_at[r] <= 4'(r);
        for (int d = 14; d >= 0; d--)
          if (rise_4[ring(r + d)]) start_at[r] <= 4'(ring(r + d));
        end_after[r] <= 4'(ring(r + 1));
        for (int d = 0; d < 15; d++)
          if (fall_4[ring(r + d)]) end_after[r] <= 4'(ring(r + d + 1));
      end

      // edge 7: an arc that fits one stage either side of the wavefront is read from
      // there, one that fits nothing is counted short, then long on the next miss,
      // with the wavefront put after its end or at its start, so that the decode
      // locks again. A sample with no changed stage keeps the state.
      changed_6 <= changed_5;
      long_6 <= 5'd30 - 5'(ones_5);
      short_6 <= 5'(ones_5);
      for (int w = 0; w < 15; w++) begin
        for (int b = 0; b < 2; b++) begin
          logic [7:0] here, behind, ahead, chosen;
          logic [4:0] advance;
          logic [1:0] shift;
          here = b == 1 ? masked[w] : plain[w];
          behind = plain[ring(w - 1)];
          ahead = plain[ring(w + 1)];
          shift = 2'd1;
          if (here[7]) begin
            chosen = here;
            if (b == 1) shift = flipped_5[w] == 2'b11 ? 2'd0 : flipped_5[w] == 2'b00 ? 2'd2 : 2'd1;
          end else if (behind[7]) chosen = behind;
          else chosen = ahead;
          case (chosen[5:4])
            2'd0: advance = 5'd0;
            2'd1: advance = 5'd15;
            2'd2: advance = advances_5[2 * shift + 1];
            default: advance = advances_5[2 * shift];
          endcase
          if (!changed_5) counted[2 * w + b] <= {1'b1, 5'd0};
          else counted[2 * w + b] <= {chosen[7], advance};
          for (int guess = 0; guess < 2; guess++) begin
            if (!changed_5) next_state[4 * w + 2 * b + guess] <= {4'(w), 1'(b), 1'(guess)};
            else if (chosen[7]) next_state[4 * w + 2 * b + guess] <= {chosen[3:0], chosen[6], 1'b0};
            else if (guess == 1) next_state[4 * w + 2 * b + guess] <= {start_at[w], 2'b00};
            else next_state[4 * w + 2 * b + guess] <= {end_after[w], 2'b01};
          end
        end
      end
    end
  end

  // edge 8: the wavefront loop, and edge 9: the count
  assign state_now = next_state[{wavefront, bubble, guess_long}];
  assign counted_now = counted[{wavefront, bubble}];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wavefront <= '0;
      bubble <= 1'b0;
      guess_long <= 1'b0;
      counted_8 <= {1'b1, 5'd0};
      guess_8 <= 1'b0;
      long_7 <= '0;
      short_7 <= '0;
      locked <= 1'b1;
      count <= '0;
    end else begin
      {wavefront, bubble, guess_long} <= state_now;
      counted_8 <= counted_now;
      guess_8 <= guess_long;
      long_7 <= long_6;
      short_7 <= short_6;
      locked <= counted_8[5];
      count <= counted_8[5] ? counted_8[4:0] : guess_8 ? long_7 : short_7;
    end
  end

  // RECOMBINE
  // dout = (n + 2) - 1 - G (count - N2), with G N2 kept as a precomputed offset.
  // base = n + 1 + offset + 1/2 LSB is formed beside the decode, and -G times the
  // count is added in carry-save form over two edges. The carry-propagate add then
  // runs in three 8-bit parts, one an edge, and saturation takes one more.
  logic [LEVEL_WIDTH-1:0] base_term;   // offset plus 1/2 LSB, Q7.16
  logic [LEVEL_WIDTH-1:0] negative_g;
  logic                   ready;
  logic                   loaded;
  logic [LEVEL_WIDTH-1:0] base;
  logic                   base_ready;
  logic [LEVEL_WIDTH-1:0] first_sum, first_carry, second_sum, second_carry;
  logic                   partial_ready;
  logic [LEVEL_WIDTH-1:0] third_sum, third_carry;
  logic [LEVEL_WIDTH-1:0] level_sum, level_carry;
  logic                   level_ready;
  logic                   carry_low;
  logic [LEVEL_WIDTH-1:8] upper_sum, upper_carry;
  logic                   upper_ready;
  logic                   carry_middle;
  logic [7:0]             middle, middle_kept;
  logic [LEVEL_WIDTH-1:16] top_sum, top_carry;
  logic                   top_ready;
  logic [LEVEL_WIDTH-1:16] top_kept;
  logic                   kept_ready;
  logic [LEVEL_WIDTH-1:0] term [5];
  logic [8:0]             low_part;
  logic [9:0]             middle_part;
  logic [LEVEL_WIDTH-16:0] top;
  logic [15:0]            rounded;

  always_comb begin
    for (int i = 0; i < 5; i++) term[i] = count[i] ? negative_g << i : '0;
    third_sum = first_sum ^ first_carry ^ second_sum;
    third_carry = ((first_sum & first_carry) | (first_sum & second_sum) | (first_carry & second_sum)) << 1;
  end

  // A carry-in enters as the low bit of both operands, so that each sum stays one
  // two-operand adder and maps onto the flow's prefix adder instead of a ripple.
  assign low_part = {1'b0, level_sum[7:0]} + {1'b0, level_carry[7:0]};
  assign middle_part = {1'b0, upper_sum[15:8], carry_low} + {1'b0, upper_carry[15:8], carry_low};
  assign top = {top_sum, carry_middle} + {top_carry, carry_middle};
  assign rounded = {top_kept, middle_kept};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      base <= '0;
      base_ready <= 1'b0;
      first_sum <= '0;
      first_carry <= '0;
      second_sum <= '0;
      second_carry <= '0;
      partial_ready <= 1'b0;
      level_sum <= '0;
      level_carry <= '0;
      level_ready <= 1'b0;
      carry_low <= 1'b0;
      upper_sum <= '0;
      upper_carry <= '0;
      upper_ready <= 1'b0;
      carry_middle <= 1'b0;
      middle <= '0;
      top_sum <= '0;
      top_carry <= '0;
      top_ready <= 1'b0;
      top_kept <= '0;
      middle_kept <= '0;
      kept_ready <= 1'b0;
      dout <= '0;
      valid <= 1'b0;
    end else begin
      // edge 9
      base <= {base_term[LEVEL_WIDTH-1:16] + (LEVEL_WIDTH-16)'(coarse_line[6]), base_term[15:0]};
      base_ready <= ready;

      // edges 10 and 11: six terms to two
      first_sum <= base ^ term[0] ^ term[1];
      first_carry <= ((base & term[0]) | (base & term[1]) | (term[0] & term[1])) << 1;
      second_sum <= term[2] ^ term[3] ^ term[4];
      second_carry <= ((term[2] & term[3]) | (term[2] & term[4]) | (term[3] & term[4])) << 1;
      partial_ready <= base_ready && ready;
      level_sum <= third_sum ^ third_carry ^ second_carry;
      level_carry <= ((third_sum & third_carry) | (third_sum & second_carry)
                      | (third_carry & second_carry)) << 1;
      level_ready <= partial_ready;

      // edges 12 to 15
      carry_low <= low_part[8];
      upper_sum <= level_sum[LEVEL_WIDTH-1:8];
      upper_carry <= level_carry[LEVEL_WIDTH-1:8];
      upper_ready <= level_ready;
      carry_middle <= middle_part[9];
      middle <= middle_part[8:1];
      top_sum <= upper_sum[LEVEL_WIDTH-1:16];
      top_carry <= upper_carry[LEVEL_WIDTH-1:16];
      top_ready <= upper_ready;
      top_kept <= top[LEVEL_WIDTH-16:1];
      middle_kept <= middle;
      kept_ready <= top_ready;
      if (rounded[15]) dout <= 12'd0;
      else if (rounded[14:12] != '0) dout <= 12'hfff;
      else dout <= rounded[11:0];
      valid <= kept_ready && flags_line[13] == 3'b000;
    end
  end

  // OFFSET MULTIPLIER
  // Shift and add two bits of N2 an edge into a carry-save pair, restarted whenever
  // G or N2 changes, then eight 4-bit carry-propagate steps, which also negate G 3
  // bits at a time. The start value rounds G N2 to Q4.16 and adds the 1/2 LSB of the
  // recombination in the same sum.
  localparam logic [PRODUCT_WIDTH-1:0] PRODUCT_START = PRODUCT_WIDTH'(128 + (128 << 8));

  logic                     coefficients_new;
  logic [PRODUCT_WIDTH-1:0] product_sum, product_carry;
  logic [PRODUCT_WIDTH-1:0] multiplicand;
  logic [PRODUCT_WIDTH-1:0] addend, addend_next;
  logic [PRODUCT_WIDTH-1:0] half_sum, half_carry;
  logic [PRODUCT_WIDTH-1:0] product;
  logic [11:0]              multiplier;
  logic [3:0]               multiply_steps;
  logic [3:0]               add_steps;
  logic                     product_carry_in;
  logic [5:0]               product_part;
  logic [LEVEL_WIDTH-1:0]   negate_source, negated;
  logic                     negate_carry;
  logic [3:0]               negate_part;

  assign addend = multiplier[0] ? multiplicand : '0;
  assign addend_next = multiplier[1] ? multiplicand << 1 : '0;
  assign half_sum = product_sum ^ product_carry ^ addend;
  assign half_carry = ((product_sum & product_carry) | (product_sum & addend) | (product_carry & addend)) << 1;
  assign product_part = {1'b0, product_sum[3:0], product_carry_in} + {1'b0, product_carry[3:0], product_carry_in};
  assign negate_part = {1'b0, ~negate_source[2:0]} + 4'(negate_carry);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      product_sum <= '0;
      product_carry <= '0;
      product <= '0;
      product_carry_in <= 1'b0;
      multiplicand <= '0;
      multiplier <= '0;
      multiply_steps <= '0;
      add_steps <= '0;
      negate_source <= '0;
      negated <= '0;
      negate_carry <= 1'b0;
      base_term <= '0;
      negative_g <= '0;
      ready <= 1'b0;
    end else if (coefficients_new) begin
      product_sum <= PRODUCT_START;
      product_carry <= '0;
      product_carry_in <= 1'b0;
      multiplicand <= PRODUCT_WIDTH'(g);
      multiplier <= n2;
      multiply_steps <= 4'd6;
      add_steps <= 4'd8;
      negate_source <= LEVEL_WIDTH'(g);
      negate_carry <= 1'b1;
      ready <= 1'b0;
    end else if (multiply_steps != 4'd0) begin
      product_sum <= half_sum ^ half_carry ^ addend_next;
      product_carry <= ((half_sum & half_carry) | (half_sum & addend_next)
                        | (half_carry & addend_next)) << 1;
      multiplicand <= multiplicand << 2;
      multiplier <= multiplier >> 2;
      multiply_steps <= multiply_steps - 4'd1;
    end else if (add_steps != 4'd0) begin
      product <= {product_part[4:1], product[PRODUCT_WIDTH-1:4]};
      product_carry_in <= product_part[5];
      product_sum <= product_sum >> 4;
      product_carry <= product_carry >> 4;
      negated <= {negate_part[2:0], negated[LEVEL_WIDTH-1:3]};
      negate_carry <= negate_part[3];
      negate_source <= negate_source >> 3;
      add_steps <= add_steps - 4'd1;
    end else if (loaded && !ready) begin
      base_term <= LEVEL_WIDTH'(product[PRODUCT_WIDTH-1:8]);
      negative_g <= negated;
      ready <= 1'b1;
    end
  end

  // CALIBRATION
  // The forcing runs on the same edges as when the count was summed at edge 2. Each
  // summed sample is tagged there and its count is added when the tag reaches the
  // count register, into a split accumulator whose carry waits one edge.
  logic [3:0]                  state;
  logic [STEP_WIDTH-1:0]       step;
  logic [TAKE_DELAY-1:0][1:0]  take_line;     // {take, tap 4}
  logic [SUM_LOW-1:0]          low_tap2, low_tap4;
  logic [SUM_WIDTH-1:SUM_LOW]  high_tap2, high_tap4;
  logic                        carry_tap2, carry_tap4;
  logic [SUM_WIDTH-1:0]        sum_tap2;
  logic [SUM_WIDTH-1:0]        sum_tap4;
  logic [SUM_LOW:0]            low_next_tap2, low_next_tap4;
  logic [SUM_WIDTH:0]          difference;
  logic [8:0]                  difference_part;
  logic                        borrow;
  logic                        in_band, in_band_q;
  logic                        quotient_over, n2_over;
  logic [SUM_WIDTH:0]          remainder;
  logic [TRIAL_WIDTH-1:0]      remainder_shifted;
  logic [TRIAL_WIDTH-1:0]      divisor;
  logic [8:0]                  trial_part;
  logic [TRIAL_WIDTH-7:0]      trial_top;
  logic [SUM_WIDTH-6:0]        difference_top;
  logic [7:0]                  trial_low;
  logic                        trial_borrow;
  logic [1:0]                  divide_phase;
  logic [TRIAL_WIDTH-7:0]      trial_top_q;
  logic [DIVIDEND_WIDTH-1:0]   dividend;
  logic [DIVIDEND_WIDTH-1:0]   quotient;
  logic [DIVIDE_STEPS_WIDTH-1:0] divide_steps;
  logic [SUM_WIDTH+8:0]        n2_scaled;

  assign sum_tap2 = {high_tap2, low_tap2};
  assign sum_tap4 = {high_tap4, low_tap4};
  assign low_next_tap2 = {1'b0, low_tap2} + (SUM_LOW+1)'(count);
  assign low_next_tap4 = {1'b0, low_tap4} + (SUM_LOW+1)'(count);
  assign difference_part = {1'b0, sum_tap4[7:0]} - {1'b0, sum_tap2[7:0]};
  assign in_band = !difference[SUM_WIDTH] && (difference >= (SUM_WIDTH+1)'(DIFF_LOW))
                   && (difference <= (SUM_WIDTH+1)'(DIFF_HIGH));
  assign remainder_shifted = {remainder, dividend[DIVIDEND_WIDTH-1]};
  assign divisor = {1'b0, difference};
  assign trial_part = {1'b0, remainder_shifted[7:0]} - {1'b0, divisor[7:0]};
  assign trial_top = {1'b0, remainder_shifted[TRIAL_WIDTH-1:8], 1'b1}
                     + {1'b1, ~divisor[TRIAL_WIDTH-1:8], ~trial_borrow};
  assign difference_top = {1'b0, sum_tap4[SUM_WIDTH-1:8], 1'b1} + {1'b1, ~sum_tap2[SUM_WIDTH-1:8], ~borrow};
  assign n2_scaled = ({sum_tap2, 8'h00} + (SUM_WIDTH+9)'(CAL_SAMPLES / 2)) >> CAL_SHIFT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      take_line <= '0;
      low_tap2 <= '0;
      low_tap4 <= '0;
      high_tap2 <= '0;
      high_tap4 <= '0;
      carry_tap2 <= 1'b0;
      carry_tap4 <= 1'b0;
    end else if (state == IDLE && cal_start) begin
      take_line <= '0;
      low_tap2 <= '0;
      low_tap4 <= '0;
      high_tap2 <= '0;
      high_tap4 <= '0;
      carry_tap2 <= 1'b0;
      carry_tap4 <= 1'b0;
    end else begin
      take_line <= {take_line[TAKE_DELAY-2:0], {state == SUM_TAP2 || state == SUM_TAP4, state == SUM_TAP4}};
      high_tap2 <= high_tap2 + (SUM_WIDTH-SUM_LOW)'(carry_tap2);
      high_tap4 <= high_tap4 + (SUM_WIDTH-SUM_LOW)'(carry_tap4);
      carry_tap2 <= 1'b0;
      carry_tap4 <= 1'b0;
      if (take_line[TAKE_DELAY-1] == 2'b10) {carry_tap2, low_tap2} <= low_next_tap2;
      if (take_line[TAKE_DELAY-1] == 2'b11) {carry_tap4, low_tap4} <= low_next_tap4;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      step <= '0;
      difference <= '0;
      borrow <= 1'b0;
      remainder <= '0;
      trial_low <= '0;
      trial_borrow <= 1'b0;
      trial_top_q <= '0;
      divide_phase <= 2'd0;
      in_band_q <= 1'b0;
      quotient_over <= 1'b0;
      n2_over <= 1'b0;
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
      quotient_over <= quotient > DIVIDEND_WIDTH'(16'hffff);
      n2_over <= n2_scaled > (SUM_WIDTH+9)'(12'hfff);
      case (state)
        IDLE: begin
          if (cal_start) begin
            state <= SETTLE_TAP2;
            step <= SETTLE_WAIT;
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
          if (step == LAST_SAMPLE) begin
            state <= DRAIN;
            step <= DRAIN_WAIT;
            cal_en <= 1'b0;
            force_en <= 1'b0;
            force_sel <= 1'b0;
          end else step <= step + 1'b1;
        end

        // the last tagged counts and their carries
        DRAIN: begin
          if (step == '0) state <= DIFFERENCE_LOW;
          else step <= step - 1'b1;
        end

        DIFFERENCE_LOW: begin
          state <= DIFFERENCE_HIGH;
          difference[7:0] <= difference_part[7:0];
          borrow <= difference_part[8];
        end

        DIFFERENCE_HIGH: begin
          state <= BAND;
          difference[SUM_WIDTH:8] <= difference_top[SUM_WIDTH-6:1];
        end

        BAND: begin
          state <= CHECK;
          in_band_q <= in_band;
        end

        // Rounding comes from adding half the divisor to the dividend.
        CHECK: begin
          if (in_band_q) begin
            state <= DIVIDE;
            remainder <= '0;
            dividend <= GAIN_NUMERATOR | DIVIDEND_WIDTH'(difference >> 1);
            quotient <= '0;
            divide_steps <= DIVIDE_STEPS_WIDTH'(DIVIDEND_WIDTH);
            divide_phase <= 2'd0;
          end else begin
            state <= FINISH;
            cal_fail <= 1'b1;
          end
        end

        // one restoring step in three edges, the trial subtraction in two parts
        DIVIDE: begin
          if (divide_steps == '0) state <= SATURATE;
          else if (divide_phase == 2'd0) begin
            trial_low <= trial_part[7:0];
            trial_borrow <= trial_part[8];
            divide_phase <= 2'd1;
          end else if (divide_phase == 2'd1) begin
            trial_top_q <= trial_top;
            divide_phase <= 2'd2;
          end else begin
            if (!trial_top_q[TRIAL_WIDTH-7]) begin
              remainder <= (SUM_WIDTH+1)'({trial_top_q[TRIAL_WIDTH-8:1], trial_low});
              quotient <= {quotient[DIVIDEND_WIDTH-2:0], 1'b1};
            end else begin
              remainder <= remainder_shifted[SUM_WIDTH:0];
              quotient <= {quotient[DIVIDEND_WIDTH-2:0], 1'b0};
            end
            dividend <= dividend << 1;
            divide_steps <= divide_steps - 1'b1;
            divide_phase <= 2'd0;
          end
        end

        // the saturation flags follow the last quotient by one edge
        SATURATE: begin
          state <= FINISH;
          g <= quotient_over ? 16'hffff : quotient[15:0];
          n2 <= n2_over ? 12'hfff : n2_scaled[11:0];
          loaded <= 1'b1;
          coefficients_new <= 1'b1;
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
