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

  logic [3:0] count;
  logic [5:0] probe;

  // trial bit walks from the msb; a high decision keeps it, because a
  // comparator that reads high on shorted inputs needs a higher trip point
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      probe <= 6'b100000;
      trim  <= 6'b100000;
      cal   <= 1'b1;
      ready <= 1'b0;
    end else if (cal) begin
      if (count < WarmUp) begin
        count <= count + 1'b1;
      end else begin
        count <= count + 1'b1;
        probe <= probe >> 1;
        trim  <= (cmp ? trim : trim & ~probe) | (probe >> 1);
        if (count == WarmUp + Steps - 1) begin
          cal   <= 1'b0;
          ready <= 1'b1;
        end
      end
    end
  end

endmodule
