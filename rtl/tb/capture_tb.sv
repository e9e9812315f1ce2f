// Replays captured code, over, hit and ph_x vectors through the Dootick logic.
`timescale 1ns / 1ps

module capture_tb;

  parameter int CAL_SAMPLES = 16;
  parameter int SETTLE = 0;
  parameter int VECTORS = 4096;  // most lines read from one file
  parameter int SETUP_CYCLES = 24;
  parameter int TIMEOUT_CYCLES = 20000;
  parameter int TAIL = 16;       // edges past the last line, more than the logic's latency

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [8:1]  code = '0;
  logic        over = 1'b0;
  logic        hit = 1'b0;
  logic [14:0] ph_x = '0;
  logic [15:0] g_in = '0;
  logic [11:0] n2_in = '0;
  logic        cal_load = 1'b0;
  logic        cal_start = 1'b0;
  logic        cal_en, force_en, force_sel;
  logic [11:0] dout;
  logic        valid;
  logic [15:0] g;
  logic [11:0] n2;
  logic        cal_done, cal_fail;

  logic [24:0] vectors[2][VECTORS];  // {code, over, hit, ph_x}
  int          lines[2];
  int          output_file;

  always #2.5 clk = ~clk;

  dootick_logic #(.CAL_SAMPLES(CAL_SAMPLES), .SETTLE(SETTLE)) dut (
    .clk, .rst_n, .code, .over, .hit, .ph_x, .g_in, .n2_in, .cal_load, .cal_start,
    .cal_en, .force_en, .force_sel, .dout, .valid, .g, .n2, .cal_done, .cal_fail
  );

  task automatic read_vectors(input string path, input int slot);
    int file;
    int fields;
    logic [7:0] code_bits;
    logic over_bit;
    logic hit_bit;
    logic [14:0] ph_bits;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR cannot open %s", path);
      $finish;
    end
    lines[slot] = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%b %b %b %b\n", code_bits, over_bit, hit_bit, ph_bits);
      if (fields == 4) begin
        if (lines[slot] == VECTORS) begin
          $display("ERROR more than %0d lines in %s", VECTORS, path);
          $finish;
        end
        vectors[slot][lines[slot]] = {code_bits, over_bit, hit_bit, ph_bits};
        lines[slot]++;
      end else if (fields != -1) begin
        $display("ERROR line %0d of %s", lines[slot] + 1, path);
        $finish;
      end
    end
    $fclose(file);
  endtask

  // Inputs change at the falling edge, half a period before the edge that takes them.
  task automatic apply(input logic [24:0] vector);
    @(negedge clk);
    {code, over, hit, ph_x} = vector;
  endtask

  task automatic record();
    $fdisplay(output_file, "%0d %b %0d %0d %b %b %b %b %b %0d %b", dout, valid, g, n2, cal_en,
              force_en, force_sel, cal_done, cal_fail, dut.count, dut.locked);
  endtask

  initial begin
    string vector_path, tap2_path, tap4_path, output_path, mode;
    int gain, offset_counts;
    int used[2];
    int cycles;

    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", output_path)) begin
      $display("ERROR need +mode and +out");
      $finish;
    end
    output_file = $fopen(output_path, "w");

    // reset and load
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    if (mode == "convert") begin
      if (!$value$plusargs("vectors=%s", vector_path) || !$value$plusargs("g=%d", gain)
          || !$value$plusargs("n2=%d", offset_counts)) begin
        $display("ERROR need +vectors, +g and +n2");
        $finish;
      end
      read_vectors(vector_path, 0);
      // The frame before the first record had a Stop too, so hit starts out opposite to the first record's.
      hit = ~vectors[0][0][15];
      @(negedge clk);
      g_in = 16'(gain);
      n2_in = 12'(offset_counts);
      cal_load = 1'b1;
      @(negedge clk);
      cal_load = 1'b0;
      repeat (SETUP_CYCLES) @(negedge clk);

      // one output line after every edge, from the first vector's edge on
      for (int i = 0; i < lines[0]; i++) begin
        apply(vectors[0][i]);
        @(posedge clk);
        #0.5 record();
      end
      for (int i = 0; i < TAIL; i++) begin
        apply(vectors[0][lines[0] - 1]);
        @(posedge clk);
        #0.5 record();
      end
    end else if (mode == "calibrate") begin
      if (!$value$plusargs("tap2=%s", tap2_path) || !$value$plusargs("tap4=%s", tap4_path)) begin
        $display("ERROR need +tap2 and +tap4");
        $finish;
      end
      read_vectors(tap2_path, 0);
      read_vectors(tap4_path, 1);
      @(negedge clk);
      cal_start = 1'b1;
      @(negedge clk);
      cal_start = 1'b0;

      // tap-2 lines while force_sel is low, tap-4 lines once it is high, each
      // applied before the first edge that follows the switch
      used = '{0, 0};
      cycles = 0;
      while (!cal_done && cycles < TIMEOUT_CYCLES) begin
        if (force_en && used[force_sel] < lines[force_sel]) begin
          {code, over, hit, ph_x} = vectors[force_sel][used[force_sel]];
          used[force_sel]++;
        end else if (force_en) begin
          $display("ERROR tap-%0d vectors ran out after %0d lines", force_sel ? 4 : 2,
                   lines[force_sel]);
          $finish;
        end else {code, over, hit, ph_x} = 25'h0;
        @(negedge clk);
        cycles++;
      end
      #0.5 record();
      if (!cal_done) $display("ERROR calibration did not finish");
      $display("cycles %0d used %0d %0d", cycles, used[0], used[1]);
    end else $display("ERROR unknown mode %s", mode);
    $fclose(output_file);
    $finish;
  end

endmodule
