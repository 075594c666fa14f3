// Logic in d_cosim
`timescale 1ns / 1ps

// Keep one input and one output vector, because the co-simulation
// bridge maps vectors most significant bit first.
module correct_cosim (
    input  logic [17:0] pins,
    output logic [8:0]  outs
);

  teapipe_logic logic_top (
      .clk  (pins[15]),
      .slow (pins[16]),
      .rst_n(pins[17]),
      .bits (pins[14:0]),
      .d    (outs[7:0]),
      .valid(outs[8])
  );

endmodule
