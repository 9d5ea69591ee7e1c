`timescale 1ns / 10ps

module tb_sar;

  localparam real TDecide = 1.0;
  localparam real TReset = 0.3;
  localparam int CalSteps = 8;

  reg CLK = 0, EN = 0, CAL = 1, READYL = 0;
  reg OUTP = 0, OUTN = 0;
  reg [5:0] trim = 6'b100000;
  wire RSTN, RUN;
  wire CLKC, DLYIN, DLYOUT, CKS, CALSH, DONE, READY, HALF, STROBE, CMPQ;
  wire [8:0] up, dn, cm;
  wire [9:0] d;
  wire [5:0] ctrim;

  // logic supply: reset released 30 ns after enable, the forced gates 1 ns later
  assign #(30.0, 0.0) RSTN = EN;
  assign #(1.0, 0.0) RUN = RSTN & EN;

  wancal_sar dut (
      .CLK(CLK), .RSTN(RSTN), .RUN(RUN), .CAL(CAL), .READYL(READYL), .OUTP(OUTP),
      .OUTN(OUTN), .DLYOUT(DLYOUT),
      .TRIM5(trim[5]), .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]),
      .TRIM0(trim[0]),
      .CLKC(CLKC), .DLYIN(DLYIN), .CKS(CKS), .CALSH(CALSH),
      .UP8(up[8]), .DN8(dn[8]), .CM8(cm[8]), .UP7(up[7]), .DN7(dn[7]), .CM7(cm[7]),
      .UP6(up[6]), .DN6(dn[6]), .CM6(cm[6]), .UP5(up[5]), .DN5(dn[5]), .CM5(cm[5]),
      .UP4(up[4]), .DN4(dn[4]), .CM4(cm[4]), .UP3(up[3]), .DN3(dn[3]), .CM3(cm[3]),
      .UP2(up[2]), .DN2(dn[2]), .CM2(cm[2]), .UP1(up[1]), .DN1(dn[1]), .CM1(cm[1]),
      .UP0(up[0]), .DN0(dn[0]), .CM0(cm[0]),
      .D9(d[9]), .D8(d[8]), .D7(d[7]), .D6(d[6]), .D5(d[5]), .D4(d[4]), .D3(d[3]),
      .D2(d[2]), .D1(d[1]), .D0(d[0]), .DONE(DONE), .READY(READY), .HALF(HALF),
      .CTRIM5(ctrim[5]), .CTRIM4(ctrim[4]), .CTRIM3(ctrim[3]), .CTRIM2(ctrim[2]),
      .CTRIM1(ctrim[1]), .CTRIM0(ctrim[0]), .STROBE(STROBE), .CMPQ(CMPQ)
  );

  integer passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  // delay cell
  assign #(10.0, 0.3) DLYOUT = DLYIN;

  // dac and comparator
  real vin = 0.0, sampled = 0.0, residue;
  integer decisions = 0, strobes = 0, seed = 7;
  reg last_decision = 0;
  real t_decision = 0.0;

  always @(posedge CKS) decisions = 0;

  always @(negedge CKS) sampled = vin;

  function automatic real dac_residue();
    real r = sampled;
    for (int g = 0; g < 9; g++) r = r - (2.0 ** g) * (real'(dn[g]) - real'(up[g]));
    return r;
  endfunction

  always @(posedge CLKC) begin : decide
    #(TDecide);
    for (int g = 0; g < 9; g++)
      check(up[g] + dn[g] + cm[g] == 1, $sformatf("group %0d drive not settled at decision", g));
    if (CALSH) last_decision = $random(seed) & 1;
    else begin
      residue = dac_residue();
      last_decision = residue > 0.0;
    end
    decisions++;
    t_decision = $realtime;
    OUTP = last_decision;
    OUTN = !last_decision;
  end

  always @(negedge CLKC) begin
    disable decide;
    #(TReset);
    if (!CLKC) begin
      OUTP = 0;
      OUTN = 0;
    end
  end

  // break-before-make on every group
  always @(up or dn or cm)
    for (int g = 0; g < 9; g++)
      if (up[g] + dn[g] + cm[g] > 1) check(0, $sformatf("group %0d two drives on", g));

  // start-up controller
  real t_strobe_first = 0.0, t_strobe_last = 0.0;

  always @(posedge STROBE) begin
    strobes++;
    if (strobes == 1) t_strobe_first = $realtime;
    t_strobe_last = $realtime;
    check(CMPQ === last_decision, "cmpq differs from the decision at strobe");
    check(CAL === 1'b1, "strobe outside calibration");
    if (strobes == CalSteps) begin
      #0.2;
      CAL = 0;
      READYL = 1;
      trim = 6'b010110;
    end
  end

  always @(negedge RSTN) begin
    CAL = 1;
    READYL = 0;
    trim = 6'b100000;
    strobes = 0;
  end

  // output register
  integer dones = 0;
  real t_code = 0.0, t_done = 0.0, t_done_fall = 0.0;
  reg [9:0] code;

  always @(d) t_code = $realtime;

  always @(posedge DONE) begin
    dones++;
    code = d;
    t_done = $realtime;
    check((^d) !== 1'bx, "unknown code at done");
    check($realtime - t_code > 0.5, $sformatf("code moved %0.2f ns before done",
                                             $realtime - t_code));
    check(decisions == 10, $sformatf("%0d decisions before done", decisions));
  end

  always @(negedge DONE) t_done_fall = $realtime;

  always @(posedge CKS) begin
    #1.0;
    check(DONE === 1'b0, "done still high in tracking");
  end

  // sequences
  task automatic track(input real value, input real high_ns = 100.0);
    vin = value;
    CLK = 1;
    #(high_ns);
    CLK = 0;
  endtask

  task automatic convert(input real value, input [9:0] expected);
    integer dones_then;
    dones_then = dones;
    track(value);
    #399.0;
    check(dones == dones_then + 1, $sformatf("vin %0.1f: %0d done edges", value, dones - dones_then));
    check(code === expected && d === expected,
          $sformatf("vin %0.1f: code %0d, expected %0d", value, d, expected));
    check(CLKC === 1'b0, "clkc high after the tenth decision");
    #1.0;
  endtask

  task automatic reset_state(input string when);
    check(CLKC === 0 && CKS === 0 && CALSH === 0 && DLYIN === 0, {when, ": clocks not low"});
    check(up === 0 && dn === 0 && cm === 9'h1ff, {when, ": drives not at common mode"});
    check(d === 0 && DONE === 0 && READY === 0 && STROBE === 0 && CMPQ === 0,
          {when, ": outputs not reset"});
    check(HALF === 0 && ctrim === 0, {when, ": trim not forced low"});
    // reduction xor is x when any bit is x or z
    check((^{DLYIN, CLKC, CKS, CALSH, up, dn, cm, d, DONE, READY, HALF, ctrim, STROBE,
             CMPQ}) !== 1'bx, {when, ": unknown output"});
  endtask

  task automatic calibrate();
    real period;
    EN = 1;
    #20.0;
    check(CLKC === 0 && DLYIN === 0 && ctrim === 0, "wake: loop released before RUN");
    #20.0;
    check(CALSH === 1 && CKS === 0, "calibration: calsh or cks wrong");
    check(cm === 9'h1ff, "calibration: drives left common mode");
    check(ctrim === 6'b100000 && HALF === 0, "calibration: trim not passed or half step on");
    wait (READY === 1'b1);
    #1.0;
    check(ctrim === 6'b010110 && HALF === 1, "calibration end: trim or half step wrong");
    period = (t_strobe_last - t_strobe_first) / (CalSteps - 1);
    check(strobes == CalSteps, $sformatf("calibration: %0d strobes", strobes));
    check(period > 10.0 && period < 20.0, $sformatf("calibration: loop period %0.2f ns", period));
    #50.0;
    check(CLKC === 0 && STROBE === 0, "calibration end: loop still running");
  endtask

  integer dones_then;
  real t_tenth;

  initial begin
    $sdf_annotate(`SDF_FILE, dut);

    // power-down
    #50.0;
    reset_state("power-down");

    // calibration with strobe after cmpq
    calibrate();

    // first tracking in the high phase that takes ready
    #10.0;
    vin = 0.5;
    CLK = 1;
    #2.0;
    check(CKS === 1'b1, "tracking did not start with the clock that takes ready");
    #98.0;
    CLK = 0;
    #399.0;
    check(d === 10'd512 && dones == 1, "first conversion");
    #1.0;

    // codes
    convert(-600.0, 10'd0);
    convert(600.0, 10'd1023);
    convert(-0.5, 10'd511);
    convert(0.5, 10'd512);
    convert(100.3, 10'd612);
    convert(-200.7, 10'd311);
    convert(341.2, 10'd853);
    convert(-341.8, 10'd170);

    // clock rising before the tenth decision
    dones_then = dones;
    track(150.5);
    #60.0;
    CLK = 1;
    #2.0;
    check(CKS === 1'b1 && CLKC === 1'b0, "early clock: tracking did not start");
    #98.0;
    CLK = 0;
    check(dones == dones_then && d === 10'd170, "early clock: done rose or code changed");
    #399.0;
    check(dones == dones_then + 1 && d === 10'd662, "early clock: next conversion wrong");
    #1.0;

    // clock just before the tenth capture: conversion abandoned
    dones_then = dones;
    track(-50.5);
    wait (decisions == 10);
    #0.3;
    CLK = 1;
    #5.0;
    check(dones == dones_then && d === 10'd662, "race lost: done rose or code changed");
    check(CKS === 1'b1, "race lost: no tracking");
    #95.0;
    CLK = 0;
    #399.0;
    check(dones == dones_then + 1 && d === 10'd461, "race lost: next conversion wrong");
    #1.0;

    // clock just after the tenth capture: done and code, then tracking
    dones_then = dones;
    track(20.5);
    wait (decisions == 10);
    t_tenth = $realtime;
    #1.3;
    CLK = 1;
    wait (CKS === 1'b1);
    #2.0;
    check(dones == dones_then + 1 && d === 10'd532, "race won: no done or wrong code");
    check(!DONE && t_done_fall - t_done > 0.7,
          $sformatf("race won: done pulse %0.2f ns", t_done_fall - t_done));
    #90.0;
    CLK = 0;
    #399.0;
    check(dones == dones_then + 2 && d === 10'd532, "race won: next conversion wrong");
    #1.0;

    // enable low in the middle of a conversion
    dones_then = dones;
    track(-300.5);
    wait (decisions == 4);
    #3.0;
    EN = 0;
    #3.0;
    reset_state("enable low");
    #100.0;
    check(dones == dones_then, "enable low: done rose");
    CLK = 1;
    #100.0;
    CLK = 0;
    #100.0;
    reset_state("enable low, clock running");

    // wake again, calibrate and convert
    calibrate();
    #10.0;
    convert(-300.5, 10'd211);
    convert(255.5, 10'd767);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed) $fatal(1, "sar bench failed");
    $finish;
  end

  initial begin
    #20000.0;
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "sar bench timed out");
  end

endmodule
