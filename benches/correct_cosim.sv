// Correction logic in d_cosim
`timescale 1ns / 1ps

// Keep one input and one output vector, because the co-simulation
// bridge maps vectors most significant bit first.
module correct_cosim (
    input  logic [16:0] pins,
    output logic [7:0]  code
);

  teapipe_correct logic_core (
      .clk  (pins[15]),
      .rst_n(pins[16]),
      .bits (pins[14:0]),
      .code (code)
  );

endmodule
