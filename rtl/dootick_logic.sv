// Retiming, recombination and gain calibration for the Dootick converter.
`timescale 1ns / 1ps

module dootick_logic #(
  parameter int CAL_SAMPLES = 256,  // power of two, 4 or more
  parameter int SETTLE = 8,         // samples dropped runs_after each switch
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

  // Counting the samples that reach the ph_x register runs_after a switch: the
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

  // over, missing Stop or calibration mode from edge 1 to edge 14, coarse from edge 2 to 8
  logic [13:0]      void_line;
  logic [6:1][3:0]  coarse_line;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      void_line <= '1;
      coarse_line <= {6{4'd1}};
    end else begin
      void_line <= {void_line[12:0], over_q || hit_q == hit_last || mode_q};
      coarse_line <= {coarse_line[5:1], coarse};
    end
  end

  // ARC DECODE
  // The stages that changed form one arc. Seen from the previous wavefront it starts
  // there for an advance of 15 or less, and for more it ends just before it with
  // 30 - advance stages. Two sampler flops that resolve out of order leave a bubble
  // at the arc's far end, and the flag undoes it at the near end of the next arc.
  // Each shape is a condition on the arc's own run starts, run ends and two bubble
  // patterns, so that no shape is broadcast to the 15 wavefronts.
  function automatic int ring(input int position);
    ring = ((position % 15) + 15) % 15;
  endfunction

  function automatic logic stage(input logic [14:0] bits, input int position);
    stage = bits[ring(position)];
  endfunction

  function automatic logic rise(input logic [14:0] bits, input int position);
    rise = stage(bits, position) && !stage(bits, position - 1);
  endfunction

  function automatic logic fall(input logic [14:0] bits, input int position);
    fall = stage(bits, position) && !stage(bits, position + 1);
  endfunction

  // a single stage after a one-stage gap, and a single stage before one
  function automatic logic gap_before(input logic [14:0] bits, input int position);
    gap_before = rise(bits, position) && !stage(bits, position + 1) && stage(bits, position - 2);
  endfunction

  function automatic logic gap_after(input logic [14:0] bits, input int position);
    gap_after = rise(bits, position) && !stage(bits, position + 1) && stage(bits, position + 2);
  endfunction

  function automatic logic [14:0] rises(input logic [14:0] bits);
    for (int r = 0; r < 15; r++) rises[r] = rise(bits, r);
  endfunction

  // position of the one set bit
  function automatic logic [3:0] index_of(input logic [14:0] bits);
    index_of = '0;
    for (int r = 0; r < 15; r++) if (bits[r]) index_of = index_of | 4'(r);
  endfunction

  // value + offset mod 15 as a table, so that no modulo reaches synthesis
  function automatic logic [3:0] plus(input logic [3:0] value, input int offset);
    plus = '0;
    for (int v = 0; v < 16; v++) if (value == 4'(v)) plus = 4'(ring(v + offset));
  endfunction

  // Runs gained by flipping the bubble flag's two stages w - 1 and w, from stages w - 2 to w + 1
  function automatic logic [2:0] runs_gained(input logic [3:0] near);
    int runs_before, runs_after;
    logic [3:0] flipped;
    flipped = near ^ 4'b0110;
    runs_before = 0;
    runs_after = 0;
    for (int i = 1; i < 4; i++) begin
      runs_before += int'(near[i] && !near[i - 1]);
      runs_after += int'(flipped[i] && !flipped[i - 1]);
    end
    runs_gained = 3'(runs_after - runs_before + 2);  // offset by two
  endfunction

  // shift index of a flip: 0 takes two stages, 1 keeps the count, 2 adds two
  function automatic logic [1:0] shift_of(input logic [14:0] bits, input int w);
    case ({stage(bits, w - 1), stage(bits, w)})
      2'b11: shift_of = 2'd0;
      2'b00: shift_of = 2'd2;
      default: shift_of = 2'd1;
    endcase
  endfunction

  // popcount == value + 2 shift - 2, from the one-hot popcount
  function automatic logic ones_is(input logic [15:0] ones, input int value, input logic [1:0] shift);
    int index;
    index = value - 2 * int'(shift) + 2;
    ones_is = index >= 0 && index <= 15 ? ones[index] : 1'b0;
  endfunction

  // {fits, bubble, kind, next wavefront}: kind 0 advances 0, 1 advances 15, 2 advances q
  // and 3 advances 30 - q
  localparam int FIT = 7;
  localparam int NEXT_BUBBLE = 6;
  localparam logic [1:0] LONG = 2'd3;

  // Edges count from the sample's code register, and each name carries the edge at
  // which it is registered. Only the changed flags and the loop are reset: a sample's
  // data registers are read while its changed flag travels beside them.
  logic [14:0] ph_2, ph_3, ph_4, ph_5;
  logic        changed_2, changed_3, changed_4, changed_5, changed_6, changed_7;
  logic [2:0][2:0] ones_part_2;
  logic [2:0][1:0] runs_part_2;
  logic [3:0]  ones_3, ones_4, ones_5, ones_6, ones_7;
  logic [2:0]  runs_3;
  logic [15:0] ones_is_4, ones_is_5;     // one-hot popcount p
  logic [4:0]  runs_is_4;                // runs == 0 to 4
  logic [1:0]  runs_is_5;                // one run, two runs
  logic [2:0][3:0] up_4, down_4;         // p + s and -(p + s), mod 15, for s = -2, 0, 2
  logic [14:0] starts_4, ends_4;         // run starts, and the stages after run ends
  logic [14:0] singles_4, after_singles_4;  // the two bubble patterns, and the stage after the second
  logic [14:0] one_run_5, two_runs_5;    // of the arc with the two stages at w flipped
  logic [14:0] gap_before_5, gap_after_5;
  logic [14:0][3:0] up_5, down_5;        // w + q and w - q of that arc
  logic [3:0]  start_5, end_5, single_5, after_single_5;
  logic        any_gap_before_5, any_gap_after_5;
  logic [14:0] starts_6, ends_6;
  logic [14:0][7:0] plain_6, masked_6;
  logic [14:0][1:0] masked_shift_6;
  logic [14:0][3:0] next_a_7, next_l_7, next_b_7;  // next wavefront by state class
  logic [14:0] bubble_a_7, bubble_b_7, miss_a_7, miss_b_7;
  logic [14:0][2:0] info_a_7;            // {fits, kind}
  logic [14:0][4:0] info_b_7;            // {fits, kind, shift}
  logic [2:0][4:0] short_8, long_8;      // q and 30 - q, q = p + s
  logic        long_6, long_7;           // a long reading is allowed for this arc
  logic        long_normal;              // the coefficients allow long advances
  logic [4:0]  long_line;                // force_sel of each sample, from edge 2 to edge 6
  logic [3:0]  first_next_7;             // after the arc's last end, seen from stage 0

  // The loop state is one-hot over the 45 reachable states: wavefront times {no bubble,
  // no bubble and a long guess next, bubble}. A long guess never follows a bubble.
  logic [14:0] state_a, state_l, state_b;
  logic [14:0] lookup_a, lookup_l, lookup_b;  // the same state, for the count's lookup
  logic [4:0]  info_8;
  logic        guess_8;
  logic        after_reset;              // no arc since reset: the wavefront is not known
  logic        locked;
  logic [4:0]  count;

  always_ff @(posedge clk) begin
    logic [14:0] ph_starts;

    // edge 2: popcount and run count in three parts
    ph_starts = rises(ph_q);
    ph_2 <= ph_q;
    for (int part = 0; part < 3; part++) begin
      ones_part_2[part] <= ones5(ph_q[5 * part +: 5]);
      runs_part_2[part] <= 2'(ones5(ph_starts[5 * part +: 5]));
    end

    // edge 3
    ph_3 <= ph_2;
    ones_3 <= 4'(ones_part_2[0]) + 4'(ones_part_2[1]) + 4'(ones_part_2[2]);
    runs_3 <= 3'(runs_part_2[0]) + 3'(runs_part_2[1]) + 3'(runs_part_2[2]);

    // edge 4
    ph_4 <= ph_3;
    ones_4 <= ones_3;
    for (int k = 0; k < 16; k++) ones_is_4[k] <= ones_3 == 4'(k);
    for (int k = 0; k < 5; k++) runs_is_4[k] <= runs_3 == 3'(k);
    for (int shift = 0; shift < 3; shift++) begin
      up_4[shift] <= plus(ones_3, 2 * shift - 2);
      down_4[shift] <= plus(4'd15 - ones_3, 2 - 2 * shift);
    end
    for (int r = 0; r < 15; r++) begin
      starts_4[r] <= rise(ph_3, r);
      ends_4[r] <= fall(ph_3, r - 1);
      singles_4[r] <= gap_before(ph_3, r);
      after_singles_4[r] <= gap_after(ph_3, r - 1);
    end

    // edge 5: the flipped arc at each wavefront, and the plain arc's run and pattern positions
    ph_5 <= ph_4;
    ones_5 <= ones_4;
    ones_is_5 <= ones_is_4;
    runs_is_5 <= runs_is_4[2:1];
    for (int w = 0; w < 15; w++) begin
      logic [14:0] flipped;
      logic [2:0]  gained;
      logic        far_before, far_after, near_before, near_after, one_run, two_runs;
      logic [1:0]  shift;
      flipped = ph_4 ^ (15'(1) << ring(w - 1)) ^ (15'(1) << w);
      gained = runs_gained({stage(ph_4, w + 1), stage(ph_4, w), stage(ph_4, w - 1), stage(ph_4, w - 2)});
      one_run = 1'b0;
      two_runs = 1'b0;
      for (int d = 0; d < 5; d++)
        if (gained == 3'(d)) begin
          if (d <= 3) one_run = runs_is_4[3 - d];
          two_runs = runs_is_4[4 - d];
        end
      one_run_5[w] <= one_run;
      two_runs_5[w] <= two_runs;
      far_before = 1'b0;
      for (int x = 3; x < 13; x++) far_before |= singles_4[ring(w + x)];
      near_before = gap_before(flipped, w - 2) | gap_before(flipped, w - 1)
                    | gap_before(flipped, w + 1) | gap_before(flipped, w + 2);
      gap_before_5[w] <= far_before | near_before;
      far_after = 1'b0;
      for (int x = 3; x < 13; x++) far_after |= after_singles_4[ring(w + x)];
      near_after = gap_after(flipped, w - 3) | gap_after(flipped, w - 2)
                   | gap_after(flipped, w) | gap_after(flipped, w + 1);
      gap_after_5[w] <= far_after | near_after;
      shift = shift_of(ph_4, w);
      up_5[w] <= plus(up_4[shift], w);
      down_5[w] <= plus(down_4[shift], w);
    end
    start_5 <= index_of(starts_4);
    end_5 <= index_of(ends_4);
    single_5 <= index_of(singles_4);
    after_single_5 <= index_of(after_singles_4);
    any_gap_before_5 <= singles_4 != '0;
    any_gap_after_5 <= after_singles_4 != '0;

    // edge 6: fits of the plain arc from each stage and of the flipped arc at each
    // wavefront. The shapes of one arc exclude each other, so each field is an OR.
    ones_6 <= ones_5;
    for (int r = 0; r < 15; r++) begin
      starts_6[r] <= rise(ph_5, r);
      ends_6[r] <= fall(ph_5, r);
    end
    for (int r = 0; r < 15; r++) begin
      logic [14:0] flipped;
      logic [1:0]  shift;
      logic        every, none, run, bubble_1, bubble_2, bubble_14;
      logic        run_up, bubble_up_1, bubble_up_2, bubble_up_14, bubble_13;
      logic        short, long, self;
      logic [4:0]  flipped_ones;

      every = ones_is_5[15];
      run = runs_is_5[0] && rise(ph_5, r);
      bubble_1 = ones_is_5[1] && rise(ph_5, r + 1);
      bubble_2 = runs_is_5[1] && rise(ph_5, r) && any_gap_before_5 && !gap_before(ph_5, r);
      bubble_14 = ones_is_5[14] && rise(ph_5, r - 1);
      run_up = runs_is_5[0] && fall(ph_5, r - 1);
      bubble_up_1 = ones_is_5[1] && rise(ph_5, r - 2);
      bubble_up_2 = runs_is_5[1] && fall(ph_5, r - 1) && any_gap_after_5 && !gap_after(ph_5, r - 1);
      bubble_up_14 = ones_is_5[14] && !stage(ph_5, r + 1);
      bubble_13 = ones_is_5[13] && runs_is_5[0] && rise(ph_5, r + 1);
      short = run | bubble_1 | bubble_2 | bubble_14;
      long = run_up | bubble_up_1 | bubble_up_2 | bubble_up_14;
      self = every | bubble_13;
      plain_6[r] <= {short | long | self,
                     bubble_1 | bubble_2 | bubble_14 | bubble_up_1 | bubble_up_2 | bubble_up_14 | bubble_13,
                     short | long, self | long,
                     4'(r) & {4{self}} | end_5 & {4{run | bubble_up_1 | bubble_up_14}}
                     | start_5 & {4{bubble_1 | bubble_14 | run_up}} | single_5 & {4{bubble_2}}
                     | after_single_5 & {4{bubble_up_2}}};

      flipped = ph_5 ^ (15'(1) << ring(r - 1)) ^ (15'(1) << r);
      shift = shift_of(ph_5, r);
      flipped_ones = {ones_is(ones_is_5, 15, shift), ones_is(ones_is_5, 0, shift), ones_is(ones_is_5, 1, shift),
                      ones_is(ones_is_5, 13, shift), ones_is(ones_is_5, 14, shift)};
      every = flipped_ones[4];
      none = flipped_ones[3];
      run = one_run_5[r] && rise(flipped, r);
      bubble_1 = flipped_ones[2] && rise(flipped, r + 1);
      bubble_2 = two_runs_5[r] && rise(flipped, r) && gap_before_5[r];
      bubble_14 = flipped_ones[0] && rise(flipped, r - 1);
      run_up = one_run_5[r] && fall(flipped, r - 1);
      bubble_up_1 = flipped_ones[2] && rise(flipped, r - 2);
      bubble_up_2 = two_runs_5[r] && fall(flipped, r - 1) && gap_after_5[r];
      bubble_up_14 = flipped_ones[0] && !stage(flipped, r + 1);
      bubble_13 = flipped_ones[1] && one_run_5[r] && rise(flipped, r + 1);
      short = run | bubble_1 | bubble_2 | bubble_14;
      long = run_up | bubble_up_1 | bubble_up_2 | bubble_up_14;
      self = every | none | bubble_13;
      masked_6[r] <= {short | long | self,
                      bubble_1 | bubble_2 | bubble_14 | bubble_up_1 | bubble_up_2 | bubble_up_14 | bubble_13,
                      short | long, every | bubble_13 | long,
                      4'(r) & {4{self}} | up_5[r] & {4{short}} | down_5[r] & {4{long}}};
      masked_shift_6[r] <= shift;
    end

    // edge 7: an arc that fits a short advance one stage either side of the wavefront
    // is read from there. A long advance fits only at the wavefront itself, and only
    // where one can occur. An arc that fits nothing is counted short, then long on the
    // next miss where a long advance can occur, with the wavefront put after its last
    // end or at its first start, so that the decode locks again.
    ones_7 <= ones_6;
    long_7 <= long_6;
    for (int w = 0; w < 15; w++) begin
      logic [7:0]  either, behind, ahead, plain, masked, here;
      logic [3:0]  first_start, after_last_end;
      logic [14:0] seen;
      logic [1:0]  shift;
      behind = plain_6[ring(w - 1)];
      ahead = plain_6[ring(w + 1)];
      behind[FIT] = behind[FIT] && behind[5:4] != LONG;
      ahead[FIT] = ahead[FIT] && ahead[5:4] != LONG;
      either = behind[FIT] ? behind : ahead;
      first_start = '0;
      seen = '0;
      for (int d = 0; d < 15; d++) begin
        seen[d] = starts_6[ring(w + d)];
        if (d > 0) seen[d] = seen[d] | seen[d - 1];
        if (starts_6[ring(w + d)] && (d == 0 || !seen[d - 1])) first_start |= 4'(ring(w + d));
      end
      after_last_end = '0;
      seen = '0;
      for (int d = 14; d >= 0; d--) begin
        seen[d] = ends_6[ring(w + d)];
        if (d < 14) seen[d] = seen[d] | seen[d + 1];
        if (ends_6[ring(w + d)] && (d == 14 || !seen[d + 1])) after_last_end |= 4'(ring(w + d + 1));
      end

      plain = plain_6[w];
      masked = masked_6[w];
      plain[FIT] = plain[FIT] && (long_6 || plain[5:4] != LONG);
      masked[FIT] = masked[FIT] && (long_6 || masked[5:4] != LONG);
      here = plain[FIT] ? plain : either;
      next_a_7[w] <= here[FIT] ? here[3:0] : after_last_end;
      next_l_7[w] <= here[FIT] ? here[3:0] : long_6 ? first_start : after_last_end;
      bubble_a_7[w] <= here[FIT] && here[NEXT_BUBBLE];
      miss_a_7[w] <= !here[FIT] && long_6;
      info_a_7[w] <= {here[FIT], here[5:4]};
      if (w == 0) first_next_7 <= after_last_end;

      shift = masked[FIT] ? masked_shift_6[w] : 2'd1;
      here = masked[FIT] ? masked : either;
      next_b_7[w] <= here[FIT] ? here[3:0] : after_last_end;
      bubble_b_7[w] <= here[FIT] && here[NEXT_BUBBLE];
      miss_b_7[w] <= !here[FIT] && long_6;
      info_b_7[w] <= {here[FIT], here[5:4], shift};
    end

    // edge 8: count of each kind of advance
    for (int shift = 0; shift < 3; shift++) begin
      short_8[shift] <= 5'(ones_7) + 5'(2 * shift) - 5'd2;
      long_8[shift] <= 5'(6'd32 - 6'(ones_7) - 6'(2 * shift));
    end
  end

  assign long_6 = long_normal || long_line[4];

  // edge 8: the wavefront loop, and edge 9: the count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      changed_2 <= 1'b0;
      changed_3 <= 1'b0;
      changed_4 <= 1'b0;
      changed_5 <= 1'b0;
      changed_6 <= 1'b0;
      changed_7 <= 1'b0;
      state_a <= 15'd1;
      state_l <= '0;
      state_b <= '0;
      lookup_a <= 15'd1;
      lookup_l <= '0;
      lookup_b <= '0;
      info_8 <= {3'b100, 2'd1};
      guess_8 <= 1'b0;
      after_reset <= 1'b1;
      locked <= 1'b1;
      count <= '0;
    end else begin
      changed_2 <= ph_q != '0;
      changed_3 <= changed_2;
      changed_4 <= changed_3;
      changed_5 <= changed_4;
      changed_6 <= changed_5;
      changed_7 <= changed_6;
      if (changed_7) begin
        logic [3:0]  next;
        logic        to_bubble, to_long;
        logic [14:0] found;
        logic [4:0]  info;
        next = '0;
        to_bubble = 1'b0;
        to_long = 1'b0;
        info = '0;
        for (int w = 0; w < 15; w++) begin
          next |= next_a_7[w] & {4{state_a[w]}} | next_l_7[w] & {4{state_l[w]}}
                  | next_b_7[w] & {4{state_b[w]}};
          to_bubble |= bubble_a_7[w] & (state_a[w] | state_l[w]) | bubble_b_7[w] & state_b[w];
          to_long |= miss_a_7[w] & state_a[w] | miss_b_7[w] & state_b[w];
          info |= {info_a_7[w], 2'd1} & {5{lookup_a[w] | lookup_l[w]}} | info_b_7[w] & {5{lookup_b[w]}};
        end
        // The ring ran at IH under reset and stopped anywhere, so the first arc after
        // reset fits nothing: it is counted short, with the wavefront after its last end.
        if (after_reset) begin
          next = first_next_7;
          to_bubble = 1'b0;
          to_long = long_7;
          info = '0;
        end
        after_reset <= 1'b0;
        for (int w = 0; w < 15; w++) found[w] = next == 4'(w);
        state_a <= found & {15{!to_bubble && !to_long}};
        state_l <= found & {15{to_long}};
        state_b <= found & {15{to_bubble}};
        lookup_a <= found & {15{!to_bubble && !to_long}};
        lookup_l <= found & {15{to_long}};
        lookup_b <= found & {15{to_bubble}};
        info_8 <= info;
      end else info_8 <= {3'b100, 2'd1};
      guess_8 <= lookup_l != '0 && long_7;
      locked <= info_8[4];
      if (!info_8[4]) count <= guess_8 ? long_8[1] : short_8[1];
      else
        case (info_8[3:2])
          2'd0: count <= 5'd0;
          2'd1: count <= 5'd15;
          2'd2: count <= short_8[info_8[1:0]];
          default: count <= long_8[info_8[1:0]];
        endcase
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
      valid <= kept_ready && !void_line[13];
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
  logic                     multiplying, adding;  // steps left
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

  // The product's data registers are loaded whenever G or N2 changes, so only the
  // steps and the ready flag are reset.
  always_ff @(posedge clk) begin
    if (coefficients_new) begin
      product_sum <= PRODUCT_START;
      product_carry <= '0;
      product_carry_in <= 1'b0;
      multiplicand <= PRODUCT_WIDTH'(g);
      multiplier <= n2;
      negate_source <= LEVEL_WIDTH'(g);
      negate_carry <= 1'b1;
    end else if (multiplying) begin
      product_sum <= half_sum ^ half_carry ^ addend_next;
      product_carry <= ((half_sum & half_carry) | (half_sum & addend_next)
                        | (half_carry & addend_next)) << 1;
      multiplicand <= multiplicand << 2;
      multiplier <= multiplier >> 2;
    end else if (adding) begin
      product <= {product_part[4:1], product[PRODUCT_WIDTH-1:4]};
      product_carry_in <= product_part[5];
      product_sum <= product_sum >> 4;
      product_carry <= product_carry >> 4;
      negated <= {negate_part[2:0], negated[LEVEL_WIDTH-1:3]};
      negate_carry <= negate_part[3];
      negate_source <= negate_source >> 3;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      multiply_steps <= '0;
      add_steps <= '0;
      multiplying <= 1'b0;
      adding <= 1'b0;
      base_term <= '0;
      negative_g <= '0;
      ready <= 1'b0;
    end else if (coefficients_new) begin
      multiply_steps <= 4'd6;
      add_steps <= 4'd8;
      multiplying <= 1'b1;
      adding <= 1'b1;
      ready <= 1'b0;
    end else if (multiplying) begin
      multiply_steps <= multiply_steps - 4'd1;
      multiplying <= multiply_steps != 4'd1;
    end else if (adding) begin
      add_steps <= add_steps - 4'd1;
      adding <= add_steps != 4'd1;
    end else if (loaded && !ready) begin
      base_term <= LEVEL_WIDTH'(product[PRODUCT_WIDTH-1:8]);
      negative_g <= negated;
      ready <= 1'b1;
    end
  end

  // LONG ADVANCES
  // In normal operation a ring advance over 15 transitions can occur only where the
  // count at the top of the range, N2 + 1/G, reaches TOP_COUNTS, so only there is a
  // long reading allowed. Elsewhere every arc is read short, and no wavefront left
  // wrong by a reset or a bubble can hold a long reading. The test is
  // G (TOP_COUNTS - N2) <= 1, formed from the offset multiplier's carry-save G N2 on
  // the two edges after its last multiply step, so that it holds before the new
  // coefficients are used, and it keeps its last value meanwhile. In calibration the
  // tap-4 samples allow a long reading, tagged like the sums.
  localparam int TOP_COUNTS = 14;
  localparam logic [PRODUCT_WIDTH-1:0] TOP_LIMIT = PRODUCT_WIDTH'(1 << 24) - PRODUCT_START;

  logic [PRODUCT_WIDTH-1:0] top_scaled;                // TOP_COUNTS G, Q4.24
  logic [PRODUCT_WIDTH-1:0] margin_sum, margin_carry;  // TOP_COUNTS G - G N2 - start, carry-save
  logic [PRODUCT_WIDTH-1:0] margin;
  logic [1:0]               margin_steps;
  logic                     product_summed;

  // The margin is formed modulo 2^32, and its true value lies well within 2^31.
  assign product_summed = !multiplying && adding && add_steps == 4'd8;

  always_ff @(posedge clk) begin
    top_scaled <= PRODUCT_WIDTH'(g) * PRODUCT_WIDTH'(TOP_COUNTS << 8);
    margin_sum <= top_scaled ^ ~product_sum ^ ~product_carry;
    margin_carry <= ((top_scaled & ~product_sum) | (top_scaled & ~product_carry)
                     | (~product_sum & ~product_carry)) << 1 | PRODUCT_WIDTH'(1);
    margin <= margin_sum + margin_carry + PRODUCT_WIDTH'(1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      margin_steps <= '0;
      long_normal <= 1'b0;
      long_line <= '0;
    end else begin
      margin_steps <= {margin_steps[0], loaded && product_summed};
      if (margin_steps[1]) long_normal <= margin[PRODUCT_WIDTH-1] || margin <= TOP_LIMIT;
      long_line <= {long_line[3:0], force_sel};
    end
  end

  // CALIBRATION
  // The forcing runs on the same edges as when the count was summed at edge 2. Each
  // summed sample is tagged there and its count is added when the tag reaches the
  // count register, into a split accumulator whose carry waits one edge.
  logic [3:0]                  state;
  logic [STEP_WIDTH-1:0]       step;
  logic [TAKE_DELAY-1:0][1:0]  take_line;     // {take, tap 4}
  logic                        sums_clear;
  logic [SUM_LOW-1:0]          low_tap2, low_tap4;
  logic [SUM_WIDTH-1:SUM_LOW]  high_tap2, high_tap4;
  logic                        carry_tap2, carry_tap4;
  logic [SUM_WIDTH-1:0]        sum_tap2;
  logic [SUM_WIDTH-1:0]        sum_tap4;
  logic [SUM_LOW:0]            low_next_tap2, low_next_tap4;
  logic [SUM_WIDTH:0]          difference;
  logic [4:0]                  difference_first;
  logic [5:0]                  difference_second;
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
  assign difference_first = {1'b0, sum_tap4[3:0]} - {1'b0, sum_tap2[3:0]};
  assign difference_second = {1'b0, sum_tap4[7:4], 1'b1} + {1'b1, ~sum_tap2[7:4], ~borrow};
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
      sums_clear <= 1'b0;
    end else if (sums_clear) begin
      sums_clear <= 1'b0;
      take_line <= '0;
      low_tap2 <= '0;
      low_tap4 <= '0;
      high_tap2 <= '0;
      high_tap4 <= '0;
      carry_tap2 <= 1'b0;
      carry_tap4 <= 1'b0;
    end else begin
      // The sums are cleared one edge after cal_start, to keep the start off the
      // accumulators' path. Their first take comes more than SETTLE edges later.
      sums_clear <= state == IDLE && cal_start;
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

        // The drain waits for the last tagged counts and their carries. S4 - S2 is then
        // formed in 4, 4 and the remaining bits, the first part already on the last
        // drain edge, at which the sums are complete.
        DRAIN: begin
          if (step == '0) begin
            state <= DIFFERENCE_LOW;
            difference[3:0] <= difference_first[3:0];
            borrow <= difference_first[4];
          end else step <= step - 1'b1;
        end

        DIFFERENCE_LOW: begin
          state <= DIFFERENCE_HIGH;
          difference[7:4] <= difference_second[4:1];
          borrow <= difference_second[5];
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
