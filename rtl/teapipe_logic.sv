// Digital part of teapipe: correction, registered output, synchroniser on
// slow and the valid flag
`timescale 1ns / 1ps

module teapipe_logic (
    input  logic        clk,
    input  logic        rst_n,    // asynchronous, active low
    input  logic        slow,     // mode pin, asynchronous to clk
    // {flash[2:0], stage6 lo/hi, ..., stage1 lo/hi} from the comparators' latches
    input  logic [14:0] bits,
    output logic [7:0]  d,        // offset-binary code, registered on clk rising
    output logic        valid     // high once d holds a code converted after settling
);

  // 128 clk cycles cover the bias and CMFB settling and the pipeline's latency
  localparam int unsigned HOLD_CYCLES = 128;

  // alignment and correction; its code register is the output register
  teapipe_correct correct (
      .clk  (clk),
      .rst_n(rst_n),
      .bits (bits),
      .code (d)
  );

  // two-stage synchroniser on slow, and its last value for the edge detector
  logic slow_meta, slow_sync, slow_last;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slow_meta <= 1'b0;
      slow_sync <= 1'b0;
      slow_last <= 1'b0;
    end else begin
      slow_meta <= slow;
      slow_sync <= slow_meta;
      slow_last <= slow_sync;
    end
  end

  // reset and each edge of the synchronised slow restart the count; slow may
  // change only while rst_n is low, so an edge seen here is the synchroniser
  // taking the new mode after reset
  logic [7:0] count;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      valid <= 1'b0;
    end else if (slow_sync != slow_last) begin
      count <= '0;
      valid <= 1'b0;
    end else if (count != 8'(HOLD_CYCLES)) begin
      count <= count + 8'd1;
      valid <= (count == 8'(HOLD_CYCLES - 1));
    end
  end

endmodule
