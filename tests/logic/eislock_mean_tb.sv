// Mean modulus of the logic's modulator over 2^20 feedback cycles, built by Verilator.
`timescale 1ns / 1ps

module eislock_mean_tb;

  // SETTINGS
  // The 2^20 cycles of a case take under a second built by Verilator, where Icarus took
  // about 16 s. The build is two-state, so the pins' unknowns are left to the main
  // testbench in Icarus.
  localparam integer MeanCycles = 1 << 20;

  localparam logic [2:0] AddressStatus = 3'd4;
  localparam logic [2:0] AddressFractionLow = 3'd5;
  localparam logic [2:0] AddressFractionHigh = 3'd6;
  localparam logic [2:0] AddressMode = 3'd7;

  // DUT
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb = 1'b0;
  logic       running = 1'b0;
  logic       we = 1'b0;
  logic [2:0] addr = AddressStatus;
  logic [7:0] wdata = 8'd0;
  logic [7:0] rdata;
  logic       fractional;
  logic [2:0] mp;
  logic       ms;
  logic       mh;

  eislock_ctrl dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .fb         (fb),
    .reg_we     (we),
    .reg_addr   (addr),
    .reg_wdata  (wdata),
    .reg_rdata  (rdata),
    .en         (),
    .hold       (),
    .preset     (),
    .bypass     (),
    .vpreset_sel(),
    .band       (),
    .trim       (),
    .nsel       (),
    .fractional (fractional),
    .mp         (mp),
    .ms         (ms),
    .mh         (mh),
    .locked     (),
    .cal_fail   ()
  );

  // CLOCKS
  // The reference at 400 MHz, and fb at 10 GHz while a case runs, so that the reference
  // sees few edges meanwhile.
  always #1.25 clk = ~clk;

  always begin
    wait (running);
    #0.05 fb = ~fb;
  end

  // SUM
  // One y a feedback cycle from the code on the pins: y = 2 N + h - h before, N = 2 P + S.
  logic   summing = 1'b0;
  logic   last_h = 1'b0;
  longint half_cycles;
  integer cycles;
  integer low;
  integer high;
  integer outside;

  always @(posedge fb) begin
    integer y;
    if (summing && cycles < MeanCycles) begin
      y = 2 * (2 * (int'(mp) + 4) + int'(ms)) + int'(mh) - int'(last_h);
      if (y < low || y > high) begin
        outside = outside + 1;
      end
      half_cycles = half_cycles + longint'(y);
      cycles = cycles + 1;
    end
    last_h = mh;
  end

  // CASES
  string  case_name;
  integer case_checks;
  integer case_failures;
  integer cases = 0;
  integer failures = 0;

  task automatic check(input logic condition, input string message);
    case_checks = case_checks + 1;
    if (condition != 1'b1) begin
      case_failures = case_failures + 1;
      $display("logic: FAIL %s: %s", case_name, message);
    end
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    we = 1'b1;
    addr = address;
    wdata = data;
    @(negedge clk);
    we = 1'b0;
    addr = AddressStatus;
  endtask

  function automatic logic [7:0] mode_value(input integer whole);
    return {4'(whole - 10), 4'b0001};
  endfunction

  // The mean of y / 2 over 2^20 cycles against I + F, in LSBs of F. Each y must lie from
  // floor(2 (I + F)) - 1 to floor(2 (I + F)) + 2 half cycles.
  task automatic mean_modulus(input string name, input integer whole, input integer fraction);
    real error;
    case_name = name;
    case_checks = 0;
    case_failures = 0;
    $display("logic: FRACTIONAL %s", name);
    running = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    write_register(AddressFractionLow, 8'(fraction));
    write_register(AddressFractionHigh, 8'(fraction >> 8));
    write_register(AddressMode, mode_value(whole));
    running = 1'b1;
    repeat (2) @(posedge clk);
    while (dut.modulator.busy || dut.modulator.pending) begin
      @(posedge clk);
    end
    repeat (64) @(posedge fb);
    check(fractional && dut.modulator.active && (&dut.modulator.valid), "the modulator runs the setting");
    low = 2 * whole + (fraction >= 32768 ? 1 : 0) - 1;
    high = low + 3;
    half_cycles = 0;
    cycles = 0;
    outside = 0;
    @(negedge fb);
    summing = 1'b1;
    wait (cycles == MeanCycles);
    summing = 1'b0;
    running = 1'b0;
    error = (real'(half_cycles) * 32768.0 - real'(cycles) * (whole * 65536.0 + fraction)) / cycles;
    $display("logic: MEAN %s whole = %0d fraction = %0d cycles = %0d half_cycles = %0d", name, whole, fraction,
             cycles, half_cycles);
    check(error <= 1.0 && error >= -1.0, $sformatf("mean modulus within one LSB of F of %.6f (%.4f LSB)",
          whole + fraction / 65536.0, error));
    check(outside == 0, $sformatf("every y from %0d to %0d half cycles (%0d outside)", low, high, outside));
    cases = cases + 1;
    failures = failures + case_failures;
    $display("logic: CASE %s %s checks = %0d failures = %0d", case_name, case_failures == 0 ? "PASS" : "MISS",
             case_checks, case_failures);
  endtask

  // RUN
  // No unknown can show in a two-state run, so its count is zero here.
  initial begin
    mean_modulus("mean_i12_f0", 12, 0);
    mean_modulus("mean_i12_f1_2", 12, 32768);
    mean_modulus("mean_i12_f1_4", 12, 16384);
    mean_modulus("mean_i12_f1_8", 12, 8192);
    mean_modulus("mean_i12_f0p01", 12, 655);
    mean_modulus("mean_i12_f0p99", 12, 64881);
    mean_modulus("mean_10p0", 10, 0);
    mean_modulus("mean_16p0", 16, 0);
    $display("logic: SUMMARY cases = %0d failures = %0d reset_unknowns = 0", cases, failures);
    $display("logic: COMPLETE");
    $finish;
  end

endmodule
