// Testbench of the correction logic
`timescale 1ns / 1ps

module logic_tb;

  // The code of a level sampled on a falling edge is on d after the fourth rising
  // edge that follows, 3.5 periods later. Stage 1 is captured on the first rise,
  // stages 2 to 6 on the half periods after, and the flash is added as it stands
  // before the fourth rise.
  localparam int LATENCY = 4;

  // Rising edge after the release of reset on which valid rises. In the slow mode
  // the synchroniser's edge reaches the counter on the third rise and restarts it.
  localparam int VALID_RISE_FAST = 128;
  localparam int VALID_RISE_SLOW = 131;

  localparam real FULL_SCALE = 1.2;
  localparam real LSB = FULL_SCALE / 256;
  localparam real EDGE_OFFSET = 0.01 * LSB;
  localparam realtime PERIOD_FAST = 250.0;
  localparam realtime PERIOD_SLOW = 2000.0;
  localparam int PRINT_LIMIT = 20;
  localparam realtime TIME_LIMIT = 50_000_000.0;

  // Step through the codes 77 apart, so neighbouring samples never share a code
  localparam int STRIDE = 77;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic slow = 1'b0;
  logic bits_unknown = 1'b1;
  logic [14:0] model_bits, bits;
  logic [7:0] d;
  logic valid;
  realtime period = PERIOD_FAST;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;

  // state of the checkers
  bit reset_seen = 1'b0;
  int falls = 0;
  int rises_since_release = 0;
  int valid_rise = VALID_RISE_FAST;
  int next_code = -1;
  real next_level = 0.0;

  // Recent samples, kept by falling edge in a ring. Icarus has no associative
  // arrays, so each slot holds its falling edge to tell a stale entry.
  localparam int RING = 16;
  int sample_fall[RING];
  int sample_code[RING];
  real sample_level[RING];

  // clock, whose period changes only under reset
  always begin
    #(period / 2) clk = 1'b1;
    #(period / 2) clk = 1'b0;
  end

  teapipe_model model (
      .clk (clk),
      .bits(model_bits)
  );

  assign bits = bits_unknown ? 'x : model_bits;

  teapipe_logic dut (
      .clk  (clk),
      .rst_n(rst_n),
      .slow (slow),
      .bits (bits),
      .d    (d),
      .valid(valid)
  );

  // count and print one failure
  task automatic fail(input string message);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL at %t: %s", $realtime, message);
    else if (failures == PRINT_LIMIT + 1) $display("more failures follow, counted but not printed");
  endtask

  // count unknown output bits
  function automatic int unknown_bits();
    logic [8:0] outputs;
    int count = 0;
    outputs = {d, valid};
    for (int i = 0; i < 9; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  function automatic int ideal_code(input real level);
    real position;
    position = (level + FULL_SCALE / 2) / LSB;
    if (position < 0.0) return 0;
    if (position >= 256.0) return 255;
    return int'($floor(position));
  endfunction

  function automatic bit recorded(input int sample);
    return sample >= 0 && sample_fall[sample % RING] == sample;
  endfunction

  function automatic int code_of(input int sample);
    return sample_code[sample % RING];
  endfunction

  function automatic string mode_name();
    return slow ? "slow mode" : "fast mode";
  endfunction

  // record the level sampled on each falling edge
  always @(negedge clk) begin
    sample_fall[falls % RING] = next_code >= 0 ? falls : -1;
    sample_code[falls % RING] = next_code;
    sample_level[falls % RING] = next_level;
    falls++;
  end

  // check d, valid and unknown bits after each rising edge
  always @(posedge clk) begin
    int sample;
    bit expected_valid;
    if (rst_n) rises_since_release++;
    sample = falls - LATENCY;
    #1;
    if (reset_seen) begin
      unknown_outputs += unknown_bits();

      expected_valid = rst_n && rises_since_release >= valid_rise;
      if (valid !== expected_valid)
        fail($sformatf("valid %b on rise %0d after release in the %s, expected %b (rises on %0d)",
                       valid, rises_since_release, mode_name(), expected_valid, valid_rise));

      if (rst_n && recorded(sample)) check_code(sample);
    end
  end

  // Compare d with the code of one sample. A d that holds a neighbour's code is
  // named, since it points at the latency rather than the sum.
  task automatic check_code(input int sample);
    string neighbour;
    checks++;
    if (d === 8'(code_of(sample))) return;
    neighbour = "";
    for (int offset = -2; offset <= 2; offset++) begin
      if (offset == 0 || !recorded(sample + offset) || d !== 8'(code_of(sample + offset))) continue;
      case (offset)
        -2: neighbour = ", the code sampled two falls earlier";
        -1: neighbour = ", the code sampled one fall earlier";
        1: neighbour = ", the code sampled one fall later";
        2: neighbour = ", the code sampled two falls later";
      endcase
    end
    fail($sformatf("code in the %s: vin %.6f V gives d %0d, expected %0d%s",
                   mode_name(), sample_level[sample % RING], d, code_of(sample), neighbour));
  endtask

  // set the level that the next falling edge samples
  task automatic apply(input real level, input int code);
    @(posedge clk);
    if (ideal_code(level) != code)
      $fatal(1, "logic_tb: level %.6f V is code %0d, not %0d", level, ideal_code(level), code);
    model.vin = level;
    model.slope = 0.0;
    next_level = level;
    next_code = code;
  endtask

  // stop recording and let the last samples reach d
  task automatic drain();
    @(posedge clk);
    next_code = -1;
    repeat (LATENCY + 2) @(posedge clk);
  endtask

  function automatic real centre(input int code);
    return -FULL_SCALE / 2 + (code + 0.5) * LSB;
  endfunction

  // Assert reset, change the mode and the clock under it, and release it. The
  // comparator bits stay unknown until the last falling edge before the release.
  task automatic reset_into(input logic mode);
    @(negedge clk);
    #(period / 4);
    bits_unknown = 1'b1;
    next_code = -1;
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    unknown_outputs += unknown_bits();
    if (valid !== 1'b0) fail($sformatf("valid %b after reset was asserted", valid));
    for (int i = 0; i < RING; i++) sample_fall[i] = -1;

    repeat (2) @(negedge clk);
    #(period / 4);
    slow = mode;
    period = mode ? PERIOD_SLOW : PERIOD_FAST;

    repeat (8) @(negedge clk);
    bits_unknown = 1'b0;
    @(posedge clk);
    #(period / 4);
    valid_rise = slow ? VALID_RISE_SLOW : VALID_RISE_FAST;
    rises_since_release = 0;
    rst_n = 1'b1;
  endtask

  // let the per-edge checker follow valid until it has risen
  task automatic check_valid();
    $display("checking valid after reset, %s", mode_name());
    repeat (valid_rise + 8) @(posedge clk);
  endtask

  // time from the sampling fall to d, on a step from code 40 to code 200
  task automatic check_latency();
    int rises;
    $display("checking latency, %s", mode_name());
    repeat (LATENCY + 4) apply(centre(40), 40);
    apply(centre(200), 200);
    @(negedge clk);
    rises = 0;
    do begin
      @(posedge clk);
      #1;
      rises++;
    end while (d !== 8'd200 && rises < 4 * LATENCY);
    if (d !== 8'd200) fail($sformatf("latency in the %s: the step to code 200 never reached d", mode_name()));
    else begin
      $display("code reaches d on rise %0d after the sampling fall", rises);
      if (rises != LATENCY) fail($sformatf("latency in the %s: %0d rises, expected %0d", mode_name(), rises, LATENCY));
    end
    drain();
  endtask

  task automatic check_centres();
    int code;
    $display("checking code centres, %s", mode_name());
    for (int i = 0; i < 256; i++) begin
      code = (i * STRIDE) % 256;
      apply(centre(code), code);
    end
    drain();
  endtask

  // Each of the 255 boundaries from both sides, in the same strided order
  task automatic check_edges();
    int boundary;
    real level;
    $display("checking code edges, %s", mode_name());
    for (int i = 0; i < 255; i++) begin
      boundary = 1 + (i * STRIDE) % 255;
      level = -FULL_SCALE / 2 + boundary * LSB;
      apply(level - EDGE_OFFSET, boundary - 1);
      apply(level + EDGE_OFFSET, boundary);
    end
    drain();
  endtask

  // ends of the range, then levels beyond it, which must clip
  task automatic check_overrange();
    $display("checking over-range inputs, %s", mode_name());
    apply(FULL_SCALE / 2 - EDGE_OFFSET, 255);
    apply(-FULL_SCALE / 2 + EDGE_OFFSET, 0);
    apply(FULL_SCALE / 2 + EDGE_OFFSET, 255);
    apply(-FULL_SCALE / 2 - EDGE_OFFSET, 0);
    apply(0.65, 255);
    apply(-0.65, 0);
    apply(0.7, 255);
    apply(-0.7, 0);
    apply(centre(128), 128);
    apply(0.7, 255);
    apply(centre(127), 127);
    apply(-0.7, 0);
    drain();
  endtask

  task automatic check_codes();
    check_latency();
    check_centres();
    check_edges();
    check_overrange();
  endtask

  // stop a bench that hangs
  initial begin
    #(TIME_LIMIT);
    $fatal(1, "logic_tb: still running after %t", $realtime);
  end

  initial begin
    int unknown;
    $timeformat(-9, 1, " ns", 0);

    // run from power-up with every register and the comparator bits unknown
    $display("checking reset from power-up, fast mode");
    repeat (3) @(posedge clk);
    #1;
    unknown = unknown_bits();
    $display("%0d of 9 output bits unknown at power-up", unknown);
    if (unknown == 0) fail("outputs known before the first reset, so the reset test proves nothing");
    reset_into(1'b0);
    check_valid();
    check_codes();

    // slow mode
    reset_into(1'b1);
    check_valid();
    check_codes();

    // back to the fast mode
    reset_into(1'b0);
    check_valid();
    check_centres();

    $display("%0d codes checked", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
