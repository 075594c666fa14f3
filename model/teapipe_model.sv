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
  real gain[1:STAGES], ratio[1:STAGES], offset[1:STAGES];
  real thresh_hi[1:STAGES], thresh_lo[1:STAGES], noise[1:STAGES];
  real flash_low, flash_mid, flash_high;
  real delay0, delay1, delay2;
  integer seed;

  // state of the pipeline
  real sampled[1:STAGES], residue[1:STAGES];
  integer decision[1:STAGES];

  // set the ideal pipeline
  task automatic set_ideal();
    vref = 0.6;
    clip = 0.9;
    for (int k = 1; k <= STAGES; k++) begin
      gain[k] = 1.0;
      ratio[k] = 1.0;
      offset[k] = 0.0;
      thresh_hi[k] = vref / 4;
      thresh_lo[k] = -vref / 4;
      noise[k] = 0.0;
      residue[k] = 0.0;
      decision[k] = 0;
    end
    flash_low = -vref / 2;
    flash_mid = 0.0;
    flash_high = vref / 2;
    delay0 = 0.0;
    delay1 = 0.0;
    delay2 = 0.0;
    seed = 1;
  endtask

  // store one named parameter; stage parameters end in the stage number
  task automatic set_parameter(input string name, input real value);
    int k;
    string base;
    k = name.len() - 1;
    if (name[k] >= "1" && name[k] <= "6" && name[k-1] == "_") begin
      base = name.substr(0, k - 2);
      k = name[k] - "0";
      case (base)
        "gain": gain[k] = value;
        "ratio": ratio[k] = value;
        "offset": offset[k] = value;
        "thresh_hi": thresh_hi[k] = value;
        "thresh_lo": thresh_lo[k] = value;
        "noise": noise[k] = value;
        default: $fatal(1, "teapipe_model: unknown parameter %s", name);
      endcase
    end else begin
      case (name)
        "vref": vref = value;
        "clip": clip = value;
        "flash_low": flash_low = value;
        "flash_mid": flash_mid = value;
        "flash_high": flash_high = value;
        "delay0": delay0 = value;
        "delay1": delay1 = value;
        "delay2": delay2 = value;
        "seed": seed = $rtoi(value);
        default: $fatal(1, "teapipe_model: unknown parameter %s", name);
      endcase
    end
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

  // decision of a 1.5-bit stage
  function automatic integer decide(input integer k, input real level);
    if (level > thresh_hi[k]) return 1;
    if (level > thresh_lo[k]) return 0;
    return -1;
  endfunction

  // residue = g ((1 + Cs/Cf) Vin - (Cs/Cf) D Vref) + offset, held inside the output swing
  function automatic real amplify(input integer k, input real level, input integer d);
    real value;
    value = gain[k] * ((1.0 + ratio[k]) * level - ratio[k] * d * vref) + offset[k];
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
    bits[12] <= #1 residue[6] > flash_low;
    bits[13] <= #1 residue[6] > flash_mid;
    bits[14] <= #1 residue[6] > flash_high;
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
