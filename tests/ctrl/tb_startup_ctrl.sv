`timescale 1ns / 1ps

module tb_startup_ctrl;

  logic rst_n = 1'b1;
  logic clk = 1'b0;
  logic cmp;
  logic cal, ready;
  logic [5:0] trim;

  startup_ctrl dut (.*);

  int failures = 0;
  int checks = 0;
  real offset_mv;
  real step_mv = 1.8;

  // comparator model: reads high on shorted inputs while its trip point lies below zero
  function automatic logic decide(real offset, logic [5:0] code);
    return (offset + (int'(code) - 32) * step_mv) < 0.0;
  endfunction

  task automatic strobe();
    cmp = decide(offset_mv, trim);
    #4 clk = 1'b1;
    #4 clk = 1'b0;
  endtask

  task automatic check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s (offset %0.2f mV, trim %0d)", what, offset_mv, trim);
    end
  endtask

  task automatic calibrate(real offset);
    offset_mv = offset;
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    check(cal === 1'b1 && ready === 1'b0 && trim === 6'd32, "reset state");
    repeat (7) begin
      strobe();
      check(cal === 1'b1 && ready === 1'b0, "calibration still running");
    end
    strobe();
    check(cal === 1'b0 && ready === 1'b1, "ready after eight decisions");
  endtask

  real residue;

  initial begin
    cmp = 1'b0;

    // searched trim leaves the trip point within one step below zero, or at a range end
    for (int tenth = -700; tenth <= 700; tenth += 13) begin
      calibrate(tenth / 10.0);
      residue = offset_mv + (int'(trim) - 32) * step_mv;
      if (trim == 6'd0 && residue >= 0.0) check(offset_mv > 31 * step_mv, "code 0 only past the range");
      else if (trim == 6'd63 && residue < -step_mv) check(offset_mv < -31 * step_mv, "code 63 only past the range");
      else check(residue < 0.0 && residue > -step_mv - 1e-9, "trip point within one step below zero");
    end

    // decisions after READY change nothing
    calibrate(12.3);
    begin
      logic [5:0] kept;
      kept = trim;
      offset_mv = -40.0;
      repeat (5) strobe();
      check(trim === kept && ready === 1'b1, "trim held after calibration");
    end

    // enable falling mid-search restarts the search
    offset_mv = 20.0;
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (4) strobe();
    rst_n = 1'b0;
    #10 check(cal === 1'b1 && ready === 1'b0 && trim === 6'd32, "reset mid-search");
    calibrate(-20.0);
    residue = offset_mv + (int'(trim) - 32) * step_mv;
    check(residue < 0.0 && residue > -step_mv - 1e-9, "search after a restart");

    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
