`timescale 1ns / 1ps

// d_cosim maps one input and one output vector by position
module startup_ctrl_cosim (
    input  logic [2:0] in,
    output logic [7:0] out
);

  startup_ctrl ctrl (
      .rst_n(in[2]),
      .clk  (in[1]),
      .cmp  (in[0]),
      .cal  (out[7]),
      .ready(out[6]),
      .trim (out[5:0])
  );

endmodule
