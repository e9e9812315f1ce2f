// Self-checking testbench of the Dootick logic around an ideal converter.
`timescale 1ns / 1ps

module ideal_converter #(
  parameter int CAL_SAMPLES = 256,
  parameter int SETTLE = 8
) (
  input  logic        clk,
  input  logic        cal_en,
  input  logic        force_en,
  input  logic        force_sel,
  output logic [8:1]  code,
  output logic        over,
  output logic        hit,
  output logic [14:0] ph_x
);

  localparam real TC = 200.0;          // ps
  localparam real TS = 5000.0;         // ps
  localparam real START_HIGH = 2500.0; // ps
  localparam int  HISTORY = 8192;

  real   x_ps = 700.0;
  real   f_high = 500.0e6;
  real   f_low = 5.0e6;
  real   phase = 0.37;          // ring transitions
  bit    unknown = 1'b1;        // drive X, as before power-up
  logic [14:0] ring_now = '0;
  logic [14:0] ring_previous = '0;
  bit    hit_state = 1'b0;
  bit    stop_missing = 1'b0;   // the next frame has no Stop
  int    advance_override = -1; // transitions the next frames advance instead
  int    flop_fault = 0;        // next sample: 1 last flop late, 2 last two out of order
  int    edges = 0;
  int    held = 0;              // transitions the sampled ring state holds
  int    expected_count[HISTORY];
  int    code_ones[HISTORY];

  // Calibration samples the logic should sum, and a replica that has not
  // settled for the first SETTLE samples after each switch.
  logic [2:0]  mode_previous = '0;
  int          since_switch = 0;
  int          expected_sum[2] = '{0, 0};

  // After P transitions, stage i has switched once for every j < P with j mod 15 = i.
  function automatic logic [14:0] ring_state(input longint transitions);
    for (int i = 0; i < 15; i++) ring_state[i] = ((transitions + 14 - i) / 15) % 2;
  endfunction

  // The code flops see the taps that are high when Stop comes, and a Stop after
  // Start has fallen reads as overrange. A frame without a Stop clocks no flop.
  task automatic next_sample();
    real interval;
    real residue;
    int  n;
    int  tap;
    int  count;
    if ({cal_en, force_en, force_sel} != mode_previous) since_switch = 0;
    else since_switch++;
    mode_previous = {cal_en, force_en, force_sel};
    interval = cal_en ? TC : x_ps;
    n = $rtoi($floor(interval / TC));
    if (n > 8) n = 8;
    if (stop_missing) residue = 0.0;
    else begin
      hit_state = ~hit_state;
      for (int i = 1; i <= 8; i++) code[i] = interval >= i * TC && interval < START_HIGH + i * TC;
      over = interval >= 9.0 * TC;
      tap = force_en ? (force_sel ? 4 : 2) : n + 2;
      residue = over ? 0.0 : tap * TC - interval;
    end
    if (cal_en && since_switch < SETTLE) residue = 0.0;
    count = $rtoi($floor(phase));
    if (advance_override >= 0) phase = phase + advance_override;
    else phase = phase + 30.0 * (f_low * TS + (f_high - f_low) * residue) * 1.0e-12;
    count = $rtoi($floor(phase)) - count;
    if (cal_en && force_en && since_switch >= SETTLE && since_switch < SETTLE + CAL_SAMPLES)
      expected_sum[force_sel] += count;
    code_ones[edges + 1] = $countones(code);
    hit = hit_state;
    if (unknown) begin
      code = 'x;
      over = 1'bx;
      hit = 1'bx;
    end
  endtask

  // RING SAMPLER AND CODE
  // ph_x settles 1.25 ns after the edge that samples the ring, and the next
  // sample's code arrives after that. A late flop at the wavefront leaves the state
  // one transition short, and two flops out of order leave a bubble, whose
  // transitions still add up to the wavefront's.
  always @(posedge clk) begin
    int transitions;
    int now_held;
    edges++;
    transitions = $rtoi($floor(phase));
    ring_previous = ring_now;
    ring_now = ring_state(longint'(transitions));
    now_held = transitions;
    if (flop_fault == 1) begin
      ring_now = ring_state(longint'(transitions - 1));
      now_held = transitions - 1;
    end else if (flop_fault == 2)
      ring_now = ring_now ^ (15'd1 << ((transitions - 1) % 15)) ^ (15'd1 << (transitions % 15));
    flop_fault = 0;
    expected_count[edges] = now_held - held;
    held = now_held;
    #1.25 ph_x = unknown ? 'x : ring_now ^ ring_previous;
    #0.25 next_sample();
  end

endmodule


module dootick_logic_tb;

  localparam real TC = 200.0;
  localparam int HISTORY = 8192;
  localparam real SAMPLE_TOLERANCE = 0.5;  // shaped error is within G, 0.34 cells
  localparam real MEAN_TOLERANCE = 0.25;
  localparam int IGNORE = 0;
  localparam int IN_RANGE = 1;
  localparam int INVALID = 2;
  localparam int EXACT = 3;  // dout from the ring's own advance, whatever the interval
  localparam int LATENCY = 15;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [8:1]  code;
  logic        over;
  logic        hit;
  logic [14:0] ph_x;
  logic [15:0] g_in = 'x;
  logic [11:0] n2_in = 'x;
  logic        cal_load = 1'bx;
  logic        cal_start = 1'bx;
  logic        cal_en, force_en, force_sel;
  logic [11:0] dout;
  logic        valid;
  logic [15:0] g;
  logic [11:0] n2;
  logic        cal_done, cal_fail;

  // second unit: short calibration and a narrow upper band
  logic [8:1]  code_short;
  logic        over_short;
  logic        hit_short;
  logic [14:0] ph_x_short;
  logic        cal_start_short = 1'bx;
  logic        cal_en_short, force_en_short, force_sel_short;
  logic [11:0] dout_short;
  logic        valid_short;
  logic [15:0] g_short;
  logic [11:0] n2_short;
  logic        cal_done_short, cal_fail_short;

  int failures = 0;
  int unknown_outputs = 0;
  int cycle = 0;
  int reset_edges = 0;
  int kind[HISTORY];
  real x_history[HISTORY];
  int group_of[HISTORY];
  real group_sum[256];
  int group_count[256];
  real group_x[256];
  int groups = 0;

  always #2.5 clk = ~clk;

  ideal_converter conv (
    .clk, .cal_en, .force_en, .force_sel, .code, .over, .hit, .ph_x
  );

  dootick_logic dut (
    .clk, .rst_n, .code, .over, .hit, .ph_x, .g_in, .n2_in, .cal_load, .cal_start,
    .cal_en, .force_en, .force_sel, .dout, .valid, .g, .n2, .cal_done, .cal_fail
  );

  ideal_converter #(.CAL_SAMPLES(16), .SETTLE(2)) conv_short (
    .clk, .cal_en(cal_en_short), .force_en(force_en_short), .force_sel(force_sel_short),
    .code(code_short), .over(over_short), .hit(hit_short), .ph_x(ph_x_short)
  );

  dootick_logic #(.CAL_SAMPLES(16), .SETTLE(2), .DIFF_MAX(640)) dut_short (
    .clk, .rst_n, .code(code_short), .over(over_short), .hit(hit_short), .ph_x(ph_x_short),
    .g_in, .n2_in, .cal_load(1'b0), .cal_start(cal_start_short),
    .cal_en(cal_en_short), .force_en(force_en_short), .force_sel(force_sel_short),
    .dout(dout_short), .valid(valid_short), .g(g_short), .n2(n2_short),
    .cal_done(cal_done_short), .cal_fail(cal_fail_short)
  );

  function automatic real ring_gain(input real f_high, input real f_low);
    return 30.0 * (f_high - f_low) * TC * 1.0e-12;
  endfunction

  function automatic real ideal_n2(input real f_high, input real f_low);
    return 30.0 * f_low * 5000.0e-12 + ring_gain(f_high, f_low);
  endfunction

  // dout exactly as the logic computes it from n and the ring's advance
  function automatic int exact_dout(input int ones, input int count, input logic [15:0] gain,
                                    input logic [11:0] offset_counts);
    longint level;
    longint rounded;
    level = longint'(ones + 1) * 65536 + ((longint'(gain) * offset_counts + 128) >>> 8)
            - longint'(gain) * count;
    rounded = (level + 128) >>> 8;
    if (rounded < 0) return 0;
    if (rounded > 4095) return 4095;
    return int'(rounded);
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL t=%0t %s", $time, message);
  endtask

  // UNKNOWN OUTPUT MONITOR
  // Every output of both units, at every edge once rst_n has been low for one edge.
  always @(posedge clk) begin
    cycle++;
    if (!rst_n) reset_edges++;
  end

  // Icarus 13 reports a concatenation of a bit and a vector as unknown in
  // $isunknown, so the outputs are gathered in wires and reduced instead.
  wire [48:0] outputs = {cal_en, force_en, force_sel, dout, valid, g, n2, cal_done, cal_fail};
  wire [48:0] outputs_short = {cal_en_short, force_en_short, force_sel_short, dout_short,
                               valid_short, g_short, n2_short, cal_done_short, cal_fail_short};

  always @(negedge clk) begin
    if (reset_edges >= 1) begin
      if (^outputs === 1'bx) begin
        unknown_outputs++;
        $display("UNKNOWN t=%0t outputs=%b", $time, outputs);
      end
      if (^outputs_short === 1'bx) begin
        unknown_outputs++;
        $display("UNKNOWN t=%0t short unit outputs=%b", $time, outputs_short);
      end
    end
  end

  // OUTPUT CHECKER
  // dout at edge c belongs to the sample whose code was registered at edge c - LATENCY.
  always @(posedge clk) begin
    int sample;
    int expected;
    real error;
    #0.5;
    sample = cycle - LATENCY;
    if (sample >= 0 && rst_n) begin
      case (kind[sample])
        IN_RANGE, EXACT: begin
          error = dout / 256.0 - x_history[sample] / TC;
          expected = exact_dout(conv.code_ones[sample], conv.expected_count[sample], g, n2);
          if (!valid) fail($sformatf("sample %0d x=%0.1f: valid low", sample, x_history[sample]));
          else if (dout !== 12'(expected))
            fail($sformatf("sample %0d x=%0.1f: dout %0d, ring advance %0d gives %0d", sample,
                           x_history[sample], dout, conv.expected_count[sample], expected));
          else if (kind[sample] == IN_RANGE && (error > SAMPLE_TOLERANCE || error < -SAMPLE_TOLERANCE))
            fail($sformatf("sample %0d x=%0.1f: dout %0.4f error %0.4f", sample,
                           x_history[sample], dout / 256.0, error));
          if (group_of[sample] >= 0) begin
            group_sum[group_of[sample]] += dout / 256.0;
            group_count[group_of[sample]]++;
          end
        end
        INVALID: if (valid) fail($sformatf("sample %0d: valid high", sample));
        default: ;
      endcase
    end
  end

  // STIMULUS TASKS
  task automatic convert(input real x, input int expected, input int group);
    @(posedge clk);
    #0.2;
    conv.x_ps = x;
    conv.stop_missing = 1'b0;
    conv.advance_override = -1;
    kind[cycle + 1] = expected;
    x_history[cycle + 1] = x;
    group_of[cycle + 1] = group;
  endtask

  task automatic hold(input real x, input int samples);
    group_x[groups] = x;
    for (int i = 0; i < samples; i++) convert(x, IN_RANGE, groups);
    groups++;
  endtask

  task automatic missing(input int samples);
    for (int i = 0; i < samples; i++) begin
      convert(conv.x_ps, INVALID, -1);
      conv.stop_missing = 1'b1;
    end
  endtask

  // at the top code, so that dout does not saturate at 28 transitions
  task automatic advance(input int transitions, input int samples);
    for (int i = 0; i < samples; i++) begin
      convert(1700.0, EXACT, -1);
      conv.advance_override = transitions;
    end
  endtask

  // The faulty sample and the next one carry the moved quantization step, so they are
  // held to the exact dout and the group mean only.
  task automatic late_flop(input real x, input int fault);
    group_x[groups] = x;
    for (int i = 0; i < 2; i++) convert(x, IN_RANGE, groups);
    convert(x, EXACT, groups);
    conv.flop_fault = fault;
    convert(x, EXACT, groups);
    for (int i = 0; i < 4; i++) convert(x, IN_RANGE, groups);
    groups++;
  endtask

  task automatic idle(input int samples);
    for (int i = 0; i < samples; i++) convert(conv.x_ps, IGNORE, -1);
  endtask

  task automatic load(input real gain, input real offset_counts);
    @(posedge clk);
    #0.2;
    g_in = 16'($rtoi(gain * 65536.0 + 0.5));
    n2_in = 12'($rtoi(offset_counts * 256.0 + 0.5));
    cal_load = 1'b1;
    @(posedge clk);
    #0.2;
    cal_load = 1'b0;
    idle(16);
  endtask

  // Samples taken while the calibration drives the analog block must stay invalid.
  task automatic calibrate(output int cycles);
    int start;
    @(posedge clk);
    #0.2;
    conv.expected_sum = '{0, 0};
    cal_start = 1'b1;
    start = cycle + 1;
    @(posedge clk);
    #0.2;
    cal_start = 1'b0;
    while (!cal_done && cycle - start < 2048) begin
      @(posedge clk);
      #0.2;
      kind[cycle + 1] = (cal_en || force_en) ? INVALID : IGNORE;
      group_of[cycle + 1] = -1;
    end
    cycles = cycle - start;
    idle(16);
  endtask

  // G and N2 exactly as the sums of the intended samples give them
  task automatic check_exact(input string name, input int cal_samples, input int sum_tap2,
                             input int sum_tap4, input logic [15:0] gain_raw,
                             input logic [11:0] offset_raw);
    int difference;
    int gain_expected;
    int offset_expected;
    difference = sum_tap4 - sum_tap2;
    gain_expected = (2 * cal_samples * 65536 + difference / 2) / difference;
    offset_expected = sum_tap2 * 256 / cal_samples;
    if (gain_raw !== 16'(gain_expected) || offset_raw !== 12'(offset_expected))
      fail($sformatf("%s: g %0d n2 %0d, sums %0d %0d give g %0d n2 %0d", name, gain_raw,
                     offset_raw, sum_tap2, sum_tap4, gain_expected, offset_expected));
  endtask

  task automatic check_groups(input string name, input int first);
    real mean;
    for (int i = first; i < groups; i++) begin
      if (group_count[i] == 0) fail($sformatf("%s: no valid output at x=%0.1f", name, group_x[i]));
      else begin
        mean = group_sum[i] / group_count[i];
        if (mean - group_x[i] / TC > MEAN_TOLERANCE || mean - group_x[i] / TC < -MEAN_TOLERANCE)
          fail($sformatf("%s: x=%0.1f mean %0.4f", name, group_x[i], mean));
      end
    end
  endtask

  task automatic check_close(input string name, input real value, input real target,
                             input real tolerance);
    if (value - target > tolerance || value - target < -tolerance)
      fail($sformatf("%s: %0.6f, expected %0.6f within %0.6f", name, value, target, tolerance));
  endtask

  // CASES
  initial begin
    int first;
    int cycles;
    real gain;
    logic [15:0] g_kept;
    logic [11:0] n2_kept;

    for (int i = 0; i < HISTORY; i++) begin
      kind[i] = IGNORE;
      group_of[i] = -1;
    end

    // reset with unknown inputs
    repeat (3) @(posedge clk);
    #0.2;
    conv.unknown = 1'b0;
    conv_short.unknown = 1'b0;
    cal_load = 1'b0;
    cal_start = 1'b0;
    cal_start_short = 1'b0;
    g_in = '0;
    n2_in = '0;
    rst_n = 1'b1;
    for (int i = 0; i < 20; i++) begin
      convert(700.0, INVALID, -1);
    end

    // DR3: steps across taps 3 and 7, held and per sample
    gain = ring_gain(conv.f_high, conv.f_low);
    load(1.0 / gain, ideal_n2(conv.f_high, conv.f_low));
    first = groups;
    for (int i = 0; i <= 4; i++) hold(550.0 + 25.0 * i, 4);
    for (int i = 3; i >= 0; i--) hold(550.0 + 25.0 * i, 4);
    for (int i = 0; i <= 4; i++) hold(1350.0 + 25.0 * i, 4);
    for (int i = 3; i >= 0; i--) hold(1350.0 + 25.0 * i, 4);
    for (int i = 0; i < 8; i++) convert(560.0 + 25.0 * (i % 4), IN_RANGE, -1);
    for (int i = 0; i < 8; i++) convert(635.0 - 25.0 * (i % 4), IN_RANGE, -1);
    for (int i = 0; i < 12; i++) convert(1390.0 + 5.0 * (i % 2), IN_RANGE, -1);
    hold(0.0, 4);
    hold(1599.0, 4);
    idle(LATENCY + 2);
    check_groups("steps", first);

    // DR6: overrange then in range
    first = groups;
    hold(1000.0, 4);
    convert(2050.0, INVALID, -1);
    hold(1610.0, 4);
    convert(2050.0, INVALID, -1);
    convert(2050.0, INVALID, -1);
    hold(90.0, 4);
    idle(LATENCY + 2);
    check_groups("overrange", first);

    // R15: a Stop after Start has fallen reads as overrange, and a frame without a
    // Stop leaves hit and the code as they were
    first = groups;
    hold(900.0, 4);
    convert(4400.0, INVALID, -1);
    hold(500.0, 4);
    missing(1);
    hold(1300.0, 4);
    missing(2);
    convert(2050.0, INVALID, -1);
    missing(1);
    hold(300.0, 4);
    convert(4400.0, INVALID, -1);
    missing(1);
    hold(1500.0, 4);
    idle(LATENCY + 2);
    check_groups("late and missing Stop", first);

    // R6: advances either side of half a ring cycle and near a whole one. A long reading
    // is allowed only where the coefficients let the count reach 14, so these run with
    // those of a ring fast enough to give them.
    load(1.0 / ring_gain(2.2e9, conv.f_low), ideal_n2(2.2e9, conv.f_low));
    advance(14, 4);
    advance(15, 4);
    advance(16, 4);
    advance(28, 4);
    advance(14, 1);
    advance(28, 1);
    advance(16, 1);
    advance(15, 1);
    advance(26, 2);
    idle(LATENCY + 2);
    load(1.0 / gain, ideal_n2(conv.f_high, conv.f_low));
    first = groups;
    hold(1700.0, 4);
    hold(700.0, 4);
    idle(LATENCY + 2);
    check_groups("after long advances", first);

    // sampler flops that resolve late at the arc's end, alone and out of order
    first = groups;
    late_flop(700.0, 1);
    late_flop(1310.0, 2);
    late_flop(450.0, 1);
    late_flop(450.0, 2);
    idle(LATENCY + 2);
    check_groups("late sampler flops", first);

    // calibration at the nominal ring
    calibrate(cycles);
    $display("calibration cycles = %0d g = %0d n2 = %0d fail = %0b", cycles, g, n2, cal_fail);
    if (cycles > 1024) fail($sformatf("calibration took %0d cycles", cycles));
    if (!cal_done || cal_fail) fail("nominal calibration did not pass");
    check_close("calibrated G", g / 65536.0 * gain, 1.0, 0.01);
    check_close("calibrated N2", n2 / 256.0, ideal_n2(conv.f_high, conv.f_low), 0.01);
    check_exact("calibrated sums", 256, conv.expected_sum[0], conv.expected_sum[1], g, n2);
    if (cal_en || force_en || force_sel) fail("calibration left the forcing on");
    first = groups;
    for (int i = 0; i < 8; i++) hold(100.0 + 200.0 * i, 4);
    idle(LATENCY + 2);
    check_groups("after calibration", first);

    // ring gain below the band keeps G and N2
    g_kept = g;
    n2_kept = n2;
    conv.f_high = 200.0e6;
    calibrate(cycles);
    $display("low ring: g = %0d n2 = %0d fail = %0b", g, n2, cal_fail);
    if (!cal_done || !cal_fail) fail("low ring gain not flagged");
    if (g !== g_kept || n2 !== n2_kept) fail("failed calibration changed G or N2");

    // just inside the lower band edge
    conv.f_high = 290.0e6;
    calibrate(cycles);
    $display("ring at K = %0.2f: g = %0d fail = %0b", ring_gain(conv.f_high, conv.f_low), g,
             cal_fail);
    if (!cal_done || cal_fail) fail("ring gain inside the band flagged");
    check_close("low band G", g / 65536.0 * ring_gain(conv.f_high, conv.f_low), 1.0, 0.01);
    check_exact("low band sums", 256, conv.expected_sum[0], conv.expected_sum[1], g, n2);

    conv.f_high = 500.0e6;
    calibrate(cycles);
    first = groups;
    for (int i = 0; i < 8; i++) hold(150.0 + 200.0 * i, 4);
    idle(LATENCY + 2);
    check_groups("after recalibration", first);

    // upper band edge on the short unit, 2.5 counts per cell
    fork
      begin
        @(posedge clk);
        #0.2;
        cal_start_short = 1'b1;
        @(posedge clk);
        #0.2;
        cal_start_short = 1'b0;
        wait (cal_done_short);
        $display("short unit at K = 2.97: g = %0d fail = %0b", g_short, cal_fail_short);
        if (!cal_fail_short) fail("ring gain above the band not flagged");
        if (g_short !== 16'd0) fail("failed calibration loaded G");
        conv_short.f_high = 400.0e6;
        @(posedge clk);
        #0.2;
        conv_short.expected_sum = '{0, 0};
        cal_start_short = 1'b1;
        @(posedge clk);
        #0.2;
        cal_start_short = 1'b0;
        @(posedge clk);
        wait (cal_done_short);
        $display("short unit at K = %0.2f: g = %0d fail = %0b",
                 ring_gain(conv_short.f_high, conv_short.f_low), g_short, cal_fail_short);
        if (cal_fail_short) fail("ring gain inside the narrow band flagged");
        check_close("short G", g_short / 65536.0 * ring_gain(conv_short.f_high, conv_short.f_low),
                    1.0, 0.05);
        check_exact("short sums", 16, conv_short.expected_sum[0], conv_short.expected_sum[1],
                    g_short, n2_short);
      end
      idle(200);
    join

    // reset in the middle of a calibration
    @(posedge clk);
    #0.2;
    cal_start = 1'b1;
    @(posedge clk);
    #0.2;
    cal_start = 1'b0;
    idle(300);
    #1.0;
    rst_n = 1'b0;
    conv.unknown = 1'b1;
    repeat (2) @(posedge clk);
    #0.5;
    if (cal_en || force_en || force_sel || valid || cal_done || g !== 16'd0)
      fail("reset did not clear the outputs");
    #0.2;
    conv.unknown = 1'b0;
    rst_n = 1'b1;
    for (int i = 0; i < 30; i++) convert(900.0, INVALID, -1);
    load(1.0 / gain, ideal_n2(conv.f_high, conv.f_low));
    first = groups;
    hold(900.0, 4);
    hold(300.0, 4);
    idle(LATENCY + 2);
    check_groups("after reset", first);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
