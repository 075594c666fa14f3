// Model and logic on a list of input samples
`timescale 1ns / 1ps

// Reads "vin slope" lines from +stimulus=FILE, one sample a clock, and writes
// the output code seen after every rising clk edge to +codes=FILE.
module model_run;

  localparam real PERIOD_NS = 250.0;
  localparam int RESET_CYCLES = 2;
  localparam int FLUSH_CYCLES = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [14:0] bits;
  logic [7:0] d;
  logic valid;

  teapipe_model model (.clk(clk), .bits(bits));
  teapipe_logic logic_top (.clk(clk), .rst_n(rst_n), .slow(1'b0), .bits(bits), .d(d), .valid(valid));

  always #(PERIOD_NS / 2) clk = ~clk;

  initial begin
    string stimulus_path, codes_path;
    integer stimulus, codes, count, samples;
    real level, slope;

    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "model_run: no +stimulus");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_run: no +codes");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "model_run: cannot open %s", stimulus_path);
    codes = $fopen(codes_path, "w");
    if (codes == 0) $fatal(1, "model_run: cannot open %s", codes_path);

    // release reset
    repeat (RESET_CYCLES) @(posedge clk);
    rst_n = 1'b1;

    // one sample a clock, set after the rising edge and taken at the falling one
    samples = 0;
    while (!$feof(stimulus)) begin
      count = $fscanf(stimulus, "%f %f\n", level, slope);
      if (count != 2) $fatal(1, "model_run: unreadable stimulus line %0d", samples + 1);
      @(posedge clk);
      #5 $fdisplay(codes, "%0d", d);
      #5;
      model.vin = level;
      model.slope = slope;
      samples++;
    end

    // flush the pipeline
    repeat (FLUSH_CYCLES) begin
      @(posedge clk);
      #5 $fdisplay(codes, "%0d", d);
    end
    $fclose(codes);
    $display("model_run: %0d samples", samples);
    $finish;
  end

endmodule
