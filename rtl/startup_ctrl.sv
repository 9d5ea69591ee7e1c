`timescale 1ns / 1ps

module startup_ctrl (
    input  logic       rst_n,
    input  logic       clk,
    input  logic       cmp,
    output logic       cal,
    output logic       ready,
    output logic [5:0] trim
);

  localparam int WarmUp = 2;
  localparam int Steps = 6;

  // one stage a decision, the warm-up ones first, then the trim bits from the msb
  logic [WarmUp + Steps - 1:0] stage;

  // CMPQ settles only 0.13 to 0.33 ns ahead of STROBE. Every term beside cmp therefore comes
  // straight from a flop, which leaves cmp a short way to each trim flop. A high decision
  // keeps the trial bit, because a comparator that reads high on shorted inputs needs a
  // higher trip point
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= 1'b1 << (WarmUp + Steps - 1);
      trim  <= 6'b100000;
      cal   <= 1'b1;
      ready <= 1'b0;
    end else begin
      stage <= stage >> 1;
      for (int i = 0; i < Steps; i++) begin
        if (stage[i]) trim[i] <= cmp;
        else if (stage[i+1]) trim[i] <= 1'b1;
      end
      if (stage[0]) begin
        cal   <= 1'b0;
        ready <= 1'b1;
      end
    end
  end

endmodule
