`timescale 1ns / 1ps

module tb_reset;

  logic rst_n = 1'bx;
  logic clk = 1'bx;
  logic cmp = 1'bx;
  logic cal, ready;
  logic [5:0] trim;

  startup_ctrl dut (.*);

  int unknown;

  initial begin
    #5 rst_n = 1'b0;
    #5 unknown = $countones({$isunknown(cal), $isunknown(ready), $isunknown(trim[5]), $isunknown(trim[4]),
                             $isunknown(trim[3]), $isunknown(trim[2]), $isunknown(trim[1]), $isunknown(trim[0])});
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
