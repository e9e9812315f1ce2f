// Drives the Dootick model frame by frame with Stops, resets, loads and calibration starts, and logs every clk edge.
`timescale 1ns / 1fs

module dootick_check_tb;

  parameter int CAL_SAMPLES = 256;
  parameter int SETTLE = 8;
  parameter int MAX_FRAMES = 16384;

  localparam real PERIOD_NS = 5.0;
  localparam real FIRST_START_NS = 4.0;
  localparam real CLK_AFTER_START_NS = 4.8;
  localparam real CONTROL_AFTER_START_NS = 2.3;   // the clk fall before this frame's clk edge
  localparam real STOP_HIGH_NS = 0.5;

  logic        start = 1'b0;
  logic        stop = 1'b0;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] g_in = '0;
  logic [11:0] n2_in = '0;
  logic        cal_load = 1'b0;
  logic        cal_start = 1'b0;
  logic [11:0] dout;
  logic        valid;
  logic [15:0] g;
  logic [11:0] n2;
  logic        cal_done, cal_fail;
  logic [8:1]  code;
  logic        over, hit;
  logic [14:0] ph_x;
  logic        cal_en, force_en, force_sel;
  real         interval, phase;
  int          transitions;

  dootick_model #(.CAL_SAMPLES(CAL_SAMPLES), .SETTLE(SETTLE)) dut (
    .start, .stop, .clk, .rst_n, .g_in, .n2_in, .cal_load, .cal_start, .dout, .valid, .g, .n2,
    .cal_done, .cal_fail, .code, .over, .hit, .ph_x, .cal_en, .force_en, .force_sel, .interval, .phase,
    .transitions
  );

  // STIMULUS
  // One line a frame: "stop start_high reset cal_start cal_load g_in n2_in". stop is the Stop pin's time
  // after Start in ns, or '-' for a frame without a Stop. reset holds rst_n low at this frame's clk edge,
  // and cal_start and cal_load are high at that edge, with g_in and n2_in as raw integers.
  real         stops[MAX_FRAMES];
  real         high_times[MAX_FRAMES];
  logic [2:0]  controls[MAX_FRAMES];   // reset, cal_start, cal_load
  logic [15:0] gains[MAX_FRAMES];
  logic [11:0] offsets[MAX_FRAMES];
  int          frames;
  int          output_file;
  int          frame_index = -1;

  task automatic read_stimulus(input string path);
    int file, fields, reset, calibrate, load, gain, offset;
    string line, word, extra;
    real value, high;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    frames = 0;
    while ($fgets(line, file)) begin
      word = "";
      fields = $sscanf(line, "%s %f %d %d %d %d %d %s", word, high, reset, calibrate, load, gain, offset, extra);
      if (fields <= 0 || word.len() == 0) continue;
      if (fields != 7) $fatal(1, "stimulus line %0d: seven fields expected", frames + 1);
      if (frames == MAX_FRAMES) $fatal(1, "more than %0d frames in %s", MAX_FRAMES, path);
      if (word == "-") stops[frames] = -1.0;
      else if ($sscanf(word, "%f", value) == 1 && value >= 0.0 && value + STOP_HIGH_NS < PERIOD_NS)
        stops[frames] = value;
      else $fatal(1, "stimulus line %0d: '%s'", frames + 1, word);
      if (!(high > 0.0 && high < PERIOD_NS)) $fatal(1, "stimulus line %0d: Start high %f ns", frames + 1, high);
      if (reset < 0 || reset > 1 || calibrate < 0 || calibrate > 1 || load < 0 || load > 1
          || gain < 0 || gain > 65535 || offset < 0 || offset > 4095)
        $fatal(1, "stimulus line %0d: control out of range", frames + 1);
      high_times[frames] = high;
      controls[frames] = {reset[0], calibrate[0], load[0]};
      gains[frames] = 16'(gain);
      offsets[frames] = 12'(offset);
      frames++;
    end
    $fclose(file);
    if (frames == 0) $fatal(1, "%s holds no frames", path);
  endtask

  // FRAMES
  // Each frame's events hang off its Start edge; every delay is read before the next frame begins.
  task automatic run_frames();
    for (int k = 0; k < frames; k++) begin
      #(FIRST_START_NS + k * PERIOD_NS - $realtime);
      frame_index = k;
      start = 1'b1;
    end
    #(2 * PERIOD_NS);
  endtask

  always @(posedge start) start <= #(high_times[frame_index]) 1'b0;

  always @(posedge start)
    if (stops[frame_index] >= 0.0) begin
      stop <= #(stops[frame_index]) 1'b1;
      stop <= #(stops[frame_index] + STOP_HIGH_NS) 1'b0;
    end

  always @(posedge start) begin
    rst_n <= #(CONTROL_AFTER_START_NS) !controls[frame_index][2];
    cal_start <= #(CONTROL_AFTER_START_NS) controls[frame_index][1];
    cal_load <= #(CONTROL_AFTER_START_NS) controls[frame_index][0];
    g_in <= #(CONTROL_AFTER_START_NS) gains[frame_index];
    n2_in <= #(CONTROL_AFTER_START_NS) offsets[frame_index];
    clk <= #(CLK_AFTER_START_NS) 1'b1;
    clk <= #(CLK_AFTER_START_NS + PERIOD_NS / 2) 1'b0;
  end

  // LOG
  // Just after every clk edge: frame, rst_n, cal_start, cal_load at the edge, then the logic's outputs,
  // the model's code, the ring transitions of the frame and the ring's phase. The next frame's Start comes
  // 0.2 ns after the edge, and in calibration it sets a new code at once, so the log must come before it.
  logic [2:0] at_edge;
  int         edge_frame;

  always @(posedge clk) begin
    at_edge = {rst_n, cal_start, cal_load};
    edge_frame = frame_index;
    #0.1;
    $fdisplay(output_file, "%0d %b %b %b %0d %b %b %b %b %0d %0d %0d %b %b %b %b %b %.6f", edge_frame, at_edge[2],
              at_edge[1], at_edge[0], dout, valid, code, over, hit, transitions, g, n2, cal_done, cal_fail,
              cal_en, force_en, force_sel, phase);
  end

  initial begin
    string stimulus_path, output_path;
    if (!$value$plusargs("out=%s", output_path) || !$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "need +out and +stimulus");
    read_stimulus(stimulus_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "cannot write %s", output_path);
    run_frames();
    $fclose(output_file);
    $finish;
  end

endmodule
