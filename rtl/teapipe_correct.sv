// Alignment and digital error correction
`timescale 1ns / 1ps

module teapipe_correct (
    input  logic        clk,
    input  logic        rst_n,
    // {flash[2:0], stage6 lo/hi, ..., stage1 lo/hi}, hi = above +Vref/4, lo = above -Vref/4
    input  logic [14:0] bits,
    output logic [7:0]  code
);

  logic [1:0] stage1_cap, stage1_d1, stage1_d2;
  logic [1:0] stage3_cap, stage3_d1;
  logic [1:0] stage5_cap;
  logic [1:0] stage2_cap, stage2_d1, stage2_d2;
  logic [1:0] stage4_cap, stage4_d1;
  logic [1:0] stage6_cap;
  logic [7:0] sum;

  // capture odd stages half a period after their decision
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1_cap <= '0;
      stage1_d1  <= '0;
      stage1_d2  <= '0;
      stage3_cap <= '0;
      stage3_d1  <= '0;
      stage5_cap <= '0;
      stage2_d1  <= '0;
      stage2_d2  <= '0;
      stage4_d1  <= '0;
      code       <= '0;
    end else begin
      stage1_cap <= bits[1:0];
      stage1_d1  <= stage1_cap;
      stage1_d2  <= stage1_d1;
      stage3_cap <= bits[5:4];
      stage3_d1  <= stage3_cap;
      stage5_cap <= bits[9:8];
      stage2_d1  <= stage2_cap;
      stage2_d2  <= stage2_d1;
      stage4_d1  <= stage4_cap;
      code       <= sum;
    end
  end

  // capture even stages on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage2_cap <= '0;
      stage4_cap <= '0;
      stage6_cap <= '0;
    end else begin
      stage2_cap <= bits[3:2];
      stage4_cap <= bits[7:6];
      stage6_cap <= bits[11:10];
    end
  end

  // add the aligned decisions, each stage weighted by its position
  function automatic logic [7:0] level(input logic [1:0] pair);
    return 8'(pair[0]) + 8'(pair[1]);
  endfunction

  assign sum = (level(stage1_d2) << 6) + (level(stage2_d2) << 5)
             + (level(stage3_d1) << 4) + (level(stage4_d1) << 3)
             + (level(stage5_cap) << 2) + (level(stage6_cap) << 1)
             + 8'(bits[12]) + 8'(bits[13]) + 8'(bits[14]);

endmodule
