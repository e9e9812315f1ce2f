// Real-number model of the Dootick analog blocks around the same logic.
`timescale 1ns / 1fs

// TIMING ASSUMED
// Every time is from the Start pin edge. Frames are 5 ns and clk rises 4.8 ns after Start, after the
// latest residue has ended and the ring is back at IL. The code flops settle at the Stop edge, long
// before the logic takes them at clk. The transistor benches raise clk 0.5 ns after the next Start, where
// the next code has not yet changed; only this order of events enters the model. The transfer table was
// measured on 5 ns frames, so a longer or shorter clk period only changes the IL part of the advance.
// At 300 MS/s (3.33 ns frames) the model assumes the same order of events, every residue ended and the
// ring back at IL before clk, which the transistors do not meet at ss (the latest residue ends near
// 3.4 ns). The sndr bench runs that rate on 5 ns bench frames with every table advance cut by the IL
// part of the missing 1.67 ns, the only place where the frame length enters a frame with a residue.
module dootick_model #(
  parameter int CAL_SAMPLES = 256,
  parameter int SETTLE = 8
) (
  input  logic        start,
  input  logic        stop,
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] g_in,
  input  logic [11:0] n2_in,
  input  logic        cal_load,
  input  logic        cal_start,
  output logic [11:0] dout,
  output logic        valid,
  output logic [15:0] g,
  output logic [11:0] n2,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [8:1]  code,
  output logic        over,
  output logic        hit,
  output logic [14:0] ph_x,
  output logic        cal_en,
  output logic        force_en,
  output logic        force_sel,
  output real         interval,     // selected tap minus sd, ns; negative for no pulse
  output real         phase,        // ring phase, transitions
  output int          transitions   // ring transitions of the last frame
);

  localparam int TAPS = 10;
  localparam int STAGES = 15;
  localparam int CYCLE = 2 * STAGES;
  localparam int MAX_POINTS = 64;
  localparam real FRAME_NS = 5.0;
  localparam real EXTEND_NS = 0.02;

  // PARAMETERS FROM THE BLOCK BENCHES
  real tap[1:TAPS];            // tap rise after s0, ns
  real stop_offset;            // sd - s0 for equal pin times, normal operation, ns
  real cal_offset;             // sd - s0 in calibration (C_REP and MUX_CAL), ns
  real code_setup;             // a tap reads 1 when it rose this long before sd, ns
  real code_hold;              // the same for a code flop that already holds 1, ns
  real f_low;                  // ring at IL, GHz
  real stage_delay[STAGES];    // ring stages at IH, ns
  real table_interval[MAX_POINTS];  // selector input interval, ns
  real table_width[MAX_POINTS];     // res width at the ring core, ns
  real table_advance[MAX_POINTS];   // transitions per 5 ns frame, IL part included
  int  points;
  real path_shift[2:TAPS];     // res width of a tap's path less the table's at the same interval, ns
  real cal_shift[2:TAPS];      // the same for a tap forced in calibration (2 and 4)
  real jitter_ring;            // one ring transition at IH, ns rms
  real jitter_cell;            // one line cell, ns rms
  real jitter_delay;           // one D chain, ns rms
  real jitter_path;            // one Start or Stop path, ns rms
  int  jitter_seed;
  real threshold[CYCLE];       // transition positions within one cycle
  real f_high;

  // PARAMETER FILE
  // Lines of "name value", "name index value" (tap, stage, path, cal_path) or "transfer interval width
  // advance"; '#' starts a comment. Every entry must be present once, or the model stops. The jitter
  // entries are the exception: each may be left out, and is then zero.
  function automatic real number(input string word, input int line_number);
    real value;
    string rest;
    if ($sscanf(word, "%f%s", value, rest) != 1)
      $fatal(1, "model parameters line %0d: '%s' is not a number", line_number, word);
    return value;
  endfunction

  function automatic void read_parameters(input string path);
    int file, fields, index, line_number;
    string line, name, extra, word1, word2, word3;
    real first, second, third;
    int seen_tap[1:TAPS];
    int seen_stage[STAGES];
    int seen_path[2:TAPS];
    int seen_cal[2:TAPS];
    int seen_scalar[5];
    int seen_jitter[4];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    foreach (seen_tap[k]) seen_tap[k] = 0;
    foreach (seen_stage[k]) seen_stage[k] = 0;
    foreach (seen_scalar[k]) seen_scalar[k] = 0;
    foreach (seen_path[k]) seen_path[k] = 0;
    foreach (seen_cal[k]) seen_cal[k] = 0;
    foreach (seen_jitter[k]) seen_jitter[k] = 0;
    jitter_ring = 0.0;
    jitter_cell = 0.0;
    jitter_delay = 0.0;
    jitter_path = 0.0;
    points = 0;
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      name = "";
      fields = $sscanf(line, "%s %s %s %s %s", name, word1, word2, word3, extra);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (fields == 5) $fatal(1, "model parameters line %0d: trailing '%s'", line_number, extra);
      if (fields >= 2) first = number(word1, line_number);
      if (fields >= 3) second = number(word2, line_number);
      if (fields >= 4) third = number(word3, line_number);
      if (name == "tap" || name == "stage" || name == "path" || name == "cal_path") begin
        index = int'(first);
        if (fields != 3 || real'(index) != first)
          $fatal(1, "model parameters line %0d: '%s' needs an index and a value", line_number, name);
        if (name == "tap") begin
          if (index < 1 || index > TAPS) $fatal(1, "model parameters line %0d: tap %0d", line_number, index);
          tap[index] = second;
          seen_tap[index]++;
        end else if (name == "stage") begin
          if (index < 0 || index >= STAGES) $fatal(1, "model parameters line %0d: stage %0d", line_number, index);
          stage_delay[index] = second;
          seen_stage[index]++;
        end else if (name == "path") begin
          if (index < 2 || index > TAPS) $fatal(1, "model parameters line %0d: path %0d", line_number, index);
          path_shift[index] = second;
          seen_path[index]++;
        end else begin
          if (index != 2 && index != 4) $fatal(1, "model parameters line %0d: cal_path %0d", line_number, index);
          cal_shift[index] = second;
          seen_cal[index]++;
        end
      end else if (name == "transfer") begin
        if (fields != 4) $fatal(1, "model parameters line %0d: transfer needs three values", line_number);
        if (points == MAX_POINTS) $fatal(1, "model parameters: more than %0d transfer points", MAX_POINTS);
        table_interval[points] = first;
        table_width[points] = second;
        table_advance[points] = third;
        points++;
      end else begin
        if (name == "stop_offset") begin stop_offset = first; seen_scalar[0]++; end
        else if (name == "cal_offset") begin cal_offset = first; seen_scalar[1]++; end
        else if (name == "f_low") begin f_low = first; seen_scalar[2]++; end
        else if (name == "code_setup") begin code_setup = first; seen_scalar[3]++; end
        else if (name == "code_hold") begin code_hold = first; seen_scalar[4]++; end
        else if (name == "jitter_ring") begin jitter_ring = first; seen_jitter[0]++; end
        else if (name == "jitter_cell") begin jitter_cell = first; seen_jitter[1]++; end
        else if (name == "jitter_delay") begin jitter_delay = first; seen_jitter[2]++; end
        else if (name == "jitter_path") begin jitter_path = first; seen_jitter[3]++; end
        else $fatal(1, "model parameters line %0d: unknown entry '%s'", line_number, name);
        if (fields != 2) $fatal(1, "model parameters line %0d: '%s' needs one value", line_number, name);
      end
    end
    $fclose(file);

    // completeness and sense
    foreach (seen_tap[k])
      if (seen_tap[k] != 1) $fatal(1, "model parameters: tap %0d given %0d times", k, seen_tap[k]);
    foreach (seen_stage[k])
      if (seen_stage[k] != 1) $fatal(1, "model parameters: stage %0d given %0d times", k, seen_stage[k]);
    foreach (seen_scalar[k])
      if (seen_scalar[k] != 1)
        $fatal(1, "model parameters: stop_offset, cal_offset, code_setup, code_hold and f_low once each");
    foreach (seen_path[k])
      if (seen_path[k] != 1) $fatal(1, "model parameters: path %0d given %0d times", k, seen_path[k]);
    if (seen_cal[2] != 1 || seen_cal[4] != 1) $fatal(1, "model parameters: cal_path 2 and 4 once each");
    foreach (seen_jitter[k])
      if (seen_jitter[k] > 1) $fatal(1, "model parameters: a jitter entry given %0d times", seen_jitter[k]);
    if (!(jitter_ring >= 0.0 && jitter_cell >= 0.0 && jitter_delay >= 0.0 && jitter_path >= 0.0))
      $fatal(1, "model parameters: jitter terms must not be negative");
    if (points < 2) $fatal(1, "model parameters: the transfer table needs two or more points");
    for (int k = 1; k < points; k++)
      if (!(table_interval[k] > table_interval[k - 1]) || !(table_width[k] > table_width[k - 1]))
        $fatal(1, "model parameters: transfer intervals and widths must rise");
    if (!(tap[1] > 0.0)) $fatal(1, "model parameters: tap 1 must come after s0");
    for (int k = 2; k <= TAPS; k++)
      if (!(tap[k] > tap[k - 1])) $fatal(1, "model parameters: tap %0d does not follow tap %0d", k, k - 1);
    foreach (stage_delay[k])
      if (!(stage_delay[k] > 0.0)) $fatal(1, "model parameters: stage %0d delay must be positive", k);
    if (!(f_low > 0.0)) $fatal(1, "model parameters: f_low must be positive");
  endfunction

  // RING THRESHOLDS
  // Transition j moves stage j mod 15. Its position within the cycle is the share of the IH cycle that
  // has passed when it happens, so the phase counts transitions of an evenly running ring.
  function automatic void place_thresholds();
    real elapsed, cycle;
    cycle = 0.0;
    foreach (stage_delay[k]) cycle += 2.0 * stage_delay[k];
    elapsed = 0.0;
    for (int j = 0; j < CYCLE; j++) begin
      threshold[j] = CYCLE * elapsed / cycle;
      elapsed += stage_delay[j % STAGES];
    end
    f_high = 1.0 / cycle;
  endfunction

  // transitions of stage s at or below phase p, counted from an arbitrary origin
  function automatic longint flips(input int s, input real p);
    return longint'($floor((p - threshold[s]) / CYCLE)) + longint'($floor((p - threshold[s + STAGES]) / CYCLE));
  endfunction

  function automatic logic [14:0] ring_state(input real p);
    for (int s = 0; s < STAGES; s++) ring_state[s] = flips(s, p) % 2 != 0;
  endfunction

  function automatic int crossed(input real earlier, input real later);
    crossed = 0;
    for (int s = 0; s < STAGES; s++) crossed += int'(flips(s, later) - flips(s, earlier));
  endfunction

  // TRANSFER
  // The selector turns the interval into a res width, which sets the ring's advance. The table carries
  // both steps as the transfer bench's selector measured them, and the path shifts move the width to
  // that of the tap path actually selected. Either lookup extends its end segments by at most EXTEND_NS.
  function automatic void check_range(input string name, input real x, input real low, input real high);
    if (x < low - EXTEND_NS || x > high + EXTEND_NS)
      $fatal(1, "model: %s %.4f ns lies outside the transfer table (%.4f to %.4f ns)", name, x, low, high);
  endfunction

  localparam int INTERVAL = 0, WIDTH = 1, ADVANCE = 2;

  function automatic real column(input int name, input int k);
    case (name)
      INTERVAL: return table_interval[k];
      WIDTH:    return table_width[k];
      default:  return table_advance[k];
    endcase
  endfunction

  // piecewise-linear lookup of column to at x in column from, which rises
  function automatic real lookup(input string what, input real x, input int from, input int to);
    int k;
    check_range(what, x, column(from, 0), column(from, points - 1));
    k = 1;
    while (k < points - 1 && column(from, k) < x) k++;
    return column(to, k - 1) + (column(to, k) - column(to, k - 1))
           * (x - column(from, k - 1)) / (column(from, k) - column(from, k - 1));
  endfunction

  function automatic real width_at(input real x);
    return lookup("interval", x, INTERVAL, WIDTH);
  endfunction

  function automatic real advance_at(input real w);
    return lookup("res width", w, WIDTH, ADVANCE);
  endfunction

  function automatic real gaussian();
    return $dist_normal(jitter_seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("model_parameters=%s", path)) $fatal(1, "model: no +model_parameters file");
    read_parameters(path);
    place_thresholds();
    if (!$value$plusargs("jitter_seed=%d", jitter_seed)) jitter_seed = 1;
  end

  // FRONT END AND LINE
  real start_at;
  real high_time;              // Start pin high time of this frame, once it has fallen
  logic calibrating, forced, forced_tap4;
  logic pending;
  real width;                  // res width at the ring core, ns

  initial begin
    code = '0;
    over = 1'b0;
    hit = 1'b0;
    pending = 1'b0;
    interval = -1.0;
    width = 0.0;
    start_at = 0.0;
    high_time = 0.0;
  end

  // sd is s0 plus the Stop path's offset: the Stop pin's interval in normal operation, C_REP's cell in
  // calibration (MUX_CAL then ignores the Stop pin). late is a Stop after Start has fallen. A code flop
  // takes its tap as risen only when it came code_setup before sd, or code_hold if it already holds 1,
  // so the residue can start below Tc.
  // Every frame draws new jitter: the Stop path against the Start path moves sd, each line cell moves its
  // own tap and every tap after it, and the D chains of sd and of the selected tap move the interval only.
  task automatic sample_stop(input real sd_nominal, input logic late);
    int boundary, selected;
    real decided, sd, drift;
    real tap_at[1:TAPS];
    logic caught[1:8];
    sd = sd_nominal + jitter_path * (gaussian() - gaussian());
    drift = 0.0;
    for (int k = 1; k <= TAPS; k++) begin
      drift += jitter_cell * gaussian();
      tap_at[k] = tap[k] + drift;
    end
    decided = sd - code_setup;
    for (int k = 1; k <= 8; k++) begin
      real own;
      own = sd - (code[k] ? code_hold : code_setup);
      caught[k] = tap_at[k] < own;
      code[k] <= caught[k] && !(late && high_time + tap_at[k] < own);
    end
    over <= tap_at[9] < decided || late;
    hit <= ~hit;

    boundary = 0;
    for (int k = 1; k <= 8; k++) if (caught[k]) boundary = k;
    selected = forced ? (forced_tap4 ? 4 : 2) : boundary + 2;
    if (forced || !(tap_at[9] < decided || late)) begin
      interval = tap_at[selected] - sd + jitter_delay * (gaussian() - gaussian());
      width = width_at(interval) + (forced ? cal_shift[selected] : path_shift[selected]);
      pending = 1'b1;
    end else begin
      interval = -1.0;
      width = 0.0;
      pending = 1'b0;
    end
  endtask

  always @(posedge start) begin
    start_at = $realtime;
    calibrating = cal_en;
    forced = force_en;
    forced_tap4 = force_sel;
    if (calibrating) sample_stop(cal_offset, 1'b0);
  end

  always @(negedge start) high_time = $realtime - start_at;

  always @(posedge stop) if (!calibrating) sample_stop($realtime - start_at + stop_offset, !start);

  // RING AND PHASE SAMPLER
  // While rst_n is low res is held high, so the ring runs at IH for the whole frame. The ring's jitter
  // adds up over the transitions of a frame, IL ones included, each taken at the IH figure.
  real last_clk;
  logic [14:0] sampled;

  // The ring's phase at power-up is arbitrary; +ring_phase sets it, in transitions (default 0).
  initial begin
    if (!$value$plusargs("ring_phase=%f", phase)) phase = 0.0;
    last_clk = -FRAME_NS;
    transitions = 0;
    ph_x = '0;
    sampled = '0;
  end

  always @(posedge clk) begin
    real frame, advance, previous;
    frame = $realtime - last_clk;
    last_clk = $realtime;
    if (!rst_n) advance = CYCLE * f_high * frame;
    else if (pending) advance = advance_at(width) + CYCLE * f_low * (frame - FRAME_NS);
    else advance = CYCLE * f_low * frame;
    advance += jitter_ring * CYCLE * f_high * $sqrt(advance > 0.0 ? advance : 0.0) * gaussian();
    pending = 1'b0;

    previous = phase;
    phase = phase + advance;
    transitions = crossed(previous, phase);
    sampled <= ring_state(phase);
    ph_x <= ring_state(phase) ^ sampled;
  end

  // LOGIC
  dootick_logic #(.CAL_SAMPLES(CAL_SAMPLES), .SETTLE(SETTLE)) logic_core (
    .clk, .rst_n, .code, .over, .hit, .ph_x, .g_in, .n2_in, .cal_load, .cal_start,
    .cal_en, .force_en, .force_sel, .dout, .valid, .g, .n2, .cal_done, .cal_fail
  );

endmodule
