// Drives the Dootick model's pins frame by frame and logs every clk edge.
`timescale 1ns / 1fs

module dootick_model_tb;

  parameter int CAL_SAMPLES = 256;
  parameter int SETTLE = 8;
  parameter int MAX_FRAMES = 8192;
  parameter int SETUP_FRAMES = 24;     // G and N2 loaded, offset multiplied
  parameter int TIMEOUT_FRAMES = 4096;
  parameter int DRAIN_FRAMES = 16;     // more than the logic's latency

  localparam real PERIOD_NS = 5.0;
  localparam real FIRST_START_NS = 4.0;
  localparam real CLK_AFTER_START_NS = 4.8;
  localparam real RESET_NS = 20.0;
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
  // One line a frame: the Stop interval after Start in ns, or '-' for a frame without a Stop.
  real stops[MAX_FRAMES];
  int  frames;
  real pending_stop = -1.0;   // interval of the frames before the stimulus starts
  int  applied = -1;          // stimulus line of the current frame, -1 before it starts
  logic converting = 1'b0;
  int  output_file;
  int  frame_index = 0;
  int  current_line = -1;

  task automatic read_stimulus(input string path);
    int file, fields;
    string line, word;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    frames = 0;
    while ($fgets(line, file)) begin
      word = "";
      fields = $sscanf(line, "%s", word);
      if (fields <= 0 || word.len() == 0) continue;
      if (frames == MAX_FRAMES) $fatal(1, "more than %0d frames in %s", MAX_FRAMES, path);
      if (word == "-") stops[frames] = -1.0;
      else if ($sscanf(word, "%f", value) == 1 && value >= 0.0) stops[frames] = value;
      else $fatal(1, "stimulus line %0d: '%s'", frames + 1, word);
      frames++;
    end
    $fclose(file);
    if (frames == 0) $fatal(1, "%s holds no frames", path);
  endtask

  // FRAMES
  // Start and clk run from power-up. A frame takes the next stimulus line once conversion has begun.
  initial begin
    forever begin
      real at, x;
      at = FIRST_START_NS + frame_index * PERIOD_NS;
      #(at - $realtime);
      if (converting && applied + 1 < frames) begin
        applied++;
        x = stops[applied];
        current_line = applied;
      end else begin
        x = pending_stop;
        current_line = -1;
      end
      start = 1'b1;
      fork
        begin
          #(2.5) start = 1'b0;
        end
        begin
          if (x >= 0.0) begin
            #(x) stop = 1'b1;
            #(STOP_HIGH_NS) stop = 1'b0;
          end
        end
        begin
          #(CLK_AFTER_START_NS) clk = 1'b1;
          #(PERIOD_NS / 2) clk = 1'b0;
        end
      join_none
      frame_index++;
      #(PERIOD_NS - 0.001);
    end
  end

  // LOG
  // After every clk edge: stimulus line of this frame, dout, valid, code, over, hit, ring transitions.
  always @(posedge clk) begin
    #0.5;
    if (output_file != 0)
      $fdisplay(output_file, "%0d %0d %b %b %b %b %0d %0d %0d %b %b", current_line, dout, valid, code, over,
                hit, transitions, g, n2, cal_done, cal_fail);
  end

  initial begin
    string stimulus_path, output_path, mode;
    int gain, offset_counts, waited;

    output_file = 0;
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", output_path)
        || !$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "need +mode, +out and +stimulus");
    read_stimulus(stimulus_path);
    pending_stop = stops[0];
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "cannot write %s", output_path);

    // reset with the ring at IH
    #(RESET_NS) rst_n = 1'b1;
    @(negedge clk);

    if (mode == "calibrate") begin
      cal_start = 1'b1;
      @(negedge clk);
      cal_start = 1'b0;
      waited = 0;
      while (!cal_done && waited < TIMEOUT_FRAMES) begin
        @(negedge clk);
        waited++;
      end
      if (!cal_done) $fatal(1, "calibration did not finish in %0d frames", TIMEOUT_FRAMES);
      $fdisplay(output_file, "calibration %0d %0d %0d %0d %b", g, n2, dut.logic_core.sum_tap2,
                dut.logic_core.sum_tap4, cal_fail);
      repeat (SETUP_FRAMES) @(negedge clk);
    end else if (mode == "load") begin
      if (!$value$plusargs("g=%d", gain) || !$value$plusargs("n2=%d", offset_counts))
        $fatal(1, "need +g and +n2");
      g_in = 16'(gain);
      n2_in = 12'(offset_counts);
      cal_load = 1'b1;
      @(negedge clk);
      cal_load = 1'b0;
      repeat (SETUP_FRAMES) @(negedge clk);
    end else $fatal(1, "unknown mode %s", mode);

    // convert every stimulus line, then let the pipeline empty
    converting = 1'b1;
    wait (applied == frames - 1);
    repeat (DRAIN_FRAMES) @(negedge clk);
    $fclose(output_file);
    $finish;
  end

endmodule
