// Real-number model of the analog pipeline
`timescale 1ns / 1ps

// The testbench sets vin (differential input, V) and slope (its time
// derivative, V/s) before each falling clk edge, where stage 1 samples.
// Parameters come from the file named by +model_params=FILE as lines of
// "name value"; without one the pipeline is ideal and noiseless.
module teapipe_model (
    input  logic        clk,
    // {flash[2:0], stage6 lo/hi, ..., stage1 lo/hi}, as the comparators' latches give them
    output logic [14:0] bits
);

  localparam int STAGES = 6;

  real vin, slope;

  // parameters
  real vref, clip;
  real gain[1:STAGES], ratio[1:STAGES], reference[1:STAGES], offset[1:STAGES], compression[1:STAGES];
  real carry[1:STAGES];
  real thresh_hi[1:STAGES], thresh_lo[1:STAGES], noise[1:STAGES];
  real flash_low, flash_mid, flash_high, memory;
  real delay0, delay1, delay2;
  integer seed;

  // state of the pipeline
  real sampled[1:STAGES], residue[1:STAGES];
  integer decision[1:STAGES];
  logic last_hi[1:STAGES], last_lo[1:STAGES], last_flash[0:2];

  // set the ideal pipeline
  task automatic set_ideal();
    vref = 0.6;
    clip = 0.9;
    for (int k = 1; k <= STAGES; k++) begin
      gain[k] = 1.0;
      ratio[k] = 1.0;
      reference[k] = vref;
      offset[k] = 0.0;
      compression[k] = 0.0;
      carry[k] = 0.0;
      thresh_hi[k] = vref / 4;
      thresh_lo[k] = -vref / 4;
      noise[k] = 0.0;
      residue[k] = 0.0;
      decision[k] = 0;
    end
    flash_low = -vref / 2;
    flash_mid = 0.0;
    flash_high = vref / 2;
    memory = 0.0;
    for (int k = 1; k <= STAGES; k++) begin
      last_hi[k] = 1'b0;
      last_lo[k] = 1'b0;
    end
    for (int k = 0; k < 3; k++) last_flash[k] = 1'b0;
    delay0 = 0.0;
    delay1 = 0.0;
    delay2 = 0.0;
    seed = 1;
  endtask

  // store one named parameter; stage parameters end in the stage number
  task automatic set_parameter(input string name, input real value);
    for (int k = 1; k <= STAGES; k++) begin
      if (name == $sformatf("gain_%0d", k)) begin gain[k] = value; return; end
      if (name == $sformatf("ratio_%0d", k)) begin ratio[k] = value; return; end
      if (name == $sformatf("reference_%0d", k)) begin reference[k] = value; return; end
      if (name == $sformatf("offset_%0d", k)) begin offset[k] = value; return; end
      if (name == $sformatf("compression_%0d", k)) begin compression[k] = value; return; end
      if (name == $sformatf("carry_%0d", k)) begin carry[k] = value; return; end
      if (name == $sformatf("thresh_hi_%0d", k)) begin thresh_hi[k] = value; return; end
      if (name == $sformatf("thresh_lo_%0d", k)) begin thresh_lo[k] = value; return; end
      if (name == $sformatf("noise_%0d", k)) begin noise[k] = value; return; end
    end
    if (name == "vref") vref = value;
    else if (name == "clip") clip = value;
    else if (name == "flash_low") flash_low = value;
    else if (name == "flash_mid") flash_mid = value;
    else if (name == "flash_high") flash_high = value;
    else if (name == "memory") memory = value;
    else if (name == "delay0") delay0 = value;
    else if (name == "delay1") delay1 = value;
    else if (name == "delay2") delay2 = value;
    else if (name == "seed") seed = $rtoi(value);
    else $fatal(1, "teapipe_model: unknown parameter %s", name);
  endtask

  // read the parameter file
  initial begin
    string path, name;
    integer file, count;
    real value;
    set_ideal();
    vin = 0.0;
    slope = 0.0;
    bits = '0;
    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "teapipe_model: cannot open %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count == 2) set_parameter(name, value);
        else if (count > 0) $fatal(1, "teapipe_model: unreadable line in %s", path);
      end
      $fclose(file);
    end
  end

  // Gaussian sample of the given deviation
  function automatic real gaussian(input real sigma);
    if (sigma == 0.0) return 0.0;
    return sigma * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  // delay of the input network, which follows the level through the switch resistance
  function automatic real tracking_delay(input real level);
    return delay0 + delay1 * level + delay2 * level * level;
  endfunction

  // A comparator's trip point moves by its memory, one way after a low decision
  // and the other way after a high one.
  function automatic logic compare(input real level, input real threshold, input logic last);
    return level > threshold + (last ? -memory : memory);
  endfunction

  // decision of a 1.5-bit stage
  function automatic integer decide(input integer k, input real level);
    logic high, low;
    high = compare(level, thresh_hi[k], last_hi[k]);
    low = compare(level, thresh_lo[k], last_lo[k]);
    last_hi[k] = high;
    last_lo[k] = low;
    return high ? 1 : low ? 0 : -1;
  endfunction

  // residue = g ((1 + Cs/Cf) Vin - (Cs/Cf) D Vref) + offset + compression u^3 + carry w, held
  // inside the output swing; g holds finite loop gain and incomplete settling, u is the ideal
  // residue, and w is what the shared amplifier held at the end of its previous phase, the
  // residue of the other stage on it
  function automatic real amplify(input integer k, input real level, input integer d);
    real value, ideal;
    ideal = 2.0 * level - d * vref;
    value = gain[k] * ((1.0 + ratio[k]) * level - ratio[k] * d * reference[k]) + offset[k]
          + compression[k] * ideal * ideal * ideal + carry[k] * residue[k % 2 ? k + 1 : k - 1];
    if (value > clip) value = clip;
    if (value < -clip) value = -clip;
    return value;
  endfunction

  // sample, decide and amplify one stage
  task automatic run_stage(input integer k, input real level);
    sampled[k] = level + gaussian(noise[k]);
    decision[k] = decide(k, sampled[k]);
    residue[k] = amplify(k, sampled[k], decision[k]);
  endtask

  // odd stages and the flash sample as clk falls
  always @(negedge clk) begin
    last_flash[0] = compare(residue[6], flash_low, last_flash[0]);
    last_flash[1] = compare(residue[6], flash_mid, last_flash[1]);
    last_flash[2] = compare(residue[6], flash_high, last_flash[2]);
    bits[14:12] <= #1 {last_flash[2], last_flash[1], last_flash[0]};
    run_stage(5, residue[4]);
    run_stage(3, residue[2]);
    run_stage(1, vin - tracking_delay(vin) * slope);
    for (int k = 1; k <= STAGES; k += 2) begin
      bits[2*k-2] <= #1 decision[k] == 1;
      bits[2*k-1] <= #1 decision[k] >= 0;
    end
  end

  // even stages sample as clk rises
  always @(posedge clk) begin
    run_stage(6, residue[5]);
    run_stage(4, residue[3]);
    run_stage(2, residue[1]);
    for (int k = 2; k <= STAGES; k += 2) begin
      bits[2*k-2] <= #1 decision[k] == 1;
      bits[2*k-1] <= #1 decision[k] >= 0;
    end
  end

endmodule
