// Self-checking testbench of the control logic closed around the behavioural plant.
`timescale 1ns / 1fs

module eislock_tb;

  // DUT AND PLANT
  logic       clk;
  logic       rst_n;
  logic       reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic       en;
  logic       hold;
  logic       preset;
  logic       bypass;
  logic [1:0] vpreset_sel;
  logic [3:0] band;
  logic [4:0] trim;
  logic [1:0] nsel;
  logic       fractional;
  logic [2:0] mp;
  logic       ms;
  logic       mh;
  logic       locked;
  logic       cal_fail;
  logic       fb;

  eislock_ctrl dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .fb         (fb),
    .reg_we     (reg_we),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_rdata  (reg_rdata),
    .en         (en),
    .hold       (hold),
    .preset     (preset),
    .bypass     (bypass),
    .vpreset_sel(vpreset_sel),
    .band       (band),
    .trim       (trim),
    .nsel       (nsel),
    .fractional (fractional),
    .mp         (mp),
    .ms         (ms),
    .mh         (mh),
    .locked     (locked),
    .cal_fail   (cal_fail)
  );

  eislock_plant plant (
    .clk        (clk),
    .en         (en),
    .hold       (hold),
    .preset     (preset),
    .vpreset_sel(vpreset_sel),
    .band       (band),
    .trim       (trim),
    .nsel       (nsel),
    .fractional (fractional),
    .mp         (mp),
    .ms         (ms),
    .mh         (mh),
    .fb         (fb)
  );

  localparam logic [2:0] AddressDivide = 3'd0;
  localparam logic [2:0] AddressBand = 3'd1;
  localparam logic [2:0] AddressTrim = 3'd2;
  localparam logic [2:0] AddressControl = 3'd3;
  localparam logic [2:0] AddressStatus = 3'd4;
  localparam logic [2:0] AddressFractionLow = 3'd5;
  localparam logic [2:0] AddressFractionHigh = 3'd6;
  localparam logic [2:0] AddressMode = 3'd7;

  // Lock within 5 us of reset, counted in cycles of the 400 MHz reference.
  localparam integer LockLimit = 2000;
  localparam integer LockCycles = 512;
  localparam integer LockTimeout = 1024;

  // CLOCK
  real half_period;
  initial begin
    half_period = 1.25;
    clk = 1'b0;
    forever #(half_period) clk = ~clk;
  end

  // BOOKKEEPING
  string  tables;
  string  case_name;
  integer cases;
  integer failures;
  integer case_failures;
  integer case_checks;
  integer reset_unknowns;
  integer cycle;
  logic   watching;
  integer preset_without_hold;
  integer locked_edges;
  integer preset_rises;
  integer band_changes;
  logic   last_preset;
  logic [3:0] last_band;
  integer reset_cycle;
  integer lock_cycle;

  initial begin
    cases = 0;
    failures = 0;
    reset_unknowns = 0;
    cycle = 0;
    watching = 1'b0;
    rst_n = 1'b1;
    reg_we = 1'b0;
    reg_addr = AddressStatus;
    reg_wdata = 8'd0;
  end

  // EVERY EDGE
  always @(posedge clk) begin
    cycle = cycle + 1;
    if (watching) begin
      if ((^{reg_rdata, en, hold, preset, bypass, vpreset_sel, band, trim, nsel, fractional, mp, ms, mh, locked,
             cal_fail}) === 1'bx) begin
        reset_unknowns = reset_unknowns + 1;
      end
      if (preset && !hold) begin
        preset_without_hold = preset_without_hold + 1;
      end
      if (locked) begin
        locked_edges = locked_edges + 1;
      end
      if (preset && !last_preset) begin
        preset_rises = preset_rises + 1;
      end
      if (band != last_band) begin
        band_changes = band_changes + 1;
      end
      last_preset = preset;
      last_band = band;
    end
  end

  // LOCK ATTEMPTS
  // An attempt starts at close, with the base the detector loaded on the edge before, or on
  // a base load while enabled, which is also the previous attempt's miss. It starts on a
  // step when the difference it loads differs from the one of the edge before. It ends at
  // its miss, at lock or where the loop opens. A loss of lock opens the loop, so no attempt
  // is counted after it.
  logic        tracking;
  integer      detector_edge;
  logic        attempt_active;
  integer      attempt_start;
  logic        attempt_on_step;
  integer      step_attempts;
  integer      longest_step_attempt;
  integer      detector_locked_edges;
  integer      detector_locks;
  integer      lock_edge;
  integer      close_edge;
  integer      fail_edge;
  string       attempt_log;
  logic        last_enable;
  logic        last_detector_locked;
  logic        last_closed_preset;
  logic        last_cal_fail;
  logic [11:0] last_difference;
  logic [11:0] earlier_difference;

  initial begin
    tracking = 1'b0;
  end

  task automatic start_tracking;
    detector_edge = 0;
    attempt_active = 1'b0;
    attempt_start = 0;
    attempt_on_step = 1'b0;
    step_attempts = 0;
    longest_step_attempt = 0;
    detector_locked_edges = 0;
    detector_locks = 0;
    lock_edge = 0;
    close_edge = -1;
    fail_edge = -1;
    attempt_log = "";
    last_enable = dut.detector.enable;
    last_detector_locked = dut.detector.locked;
    last_closed_preset = preset;
    last_cal_fail = cal_fail;
    last_difference = dut.detector.difference;
    earlier_difference = dut.detector.difference;
    tracking = 1'b1;
  endtask

  task automatic record_event(input string text);
    attempt_log = {attempt_log, attempt_log == "" ? "" : ", ", text};
  endtask

  task automatic record_attempt(input integer length, input string ending);
    record_event({$sformatf("%0d", length), attempt_on_step ? " from a step" : "", ending});
  endtask

  always @(posedge clk) begin
    if (tracking) begin
      detector_edge = detector_edge + 1;
      if (dut.detector.locked) begin
        detector_locked_edges = detector_locked_edges + 1;
      end
      if (!preset && last_closed_preset) begin
        close_edge = detector_edge;
      end
      if (cal_fail && !last_cal_fail && fail_edge < 0) begin
        fail_edge = detector_edge;
      end
      if (dut.detector.enable && !last_enable) begin
        attempt_active = 1'b1;
        attempt_start = detector_edge - 1;
        attempt_on_step = last_difference != earlier_difference;
      end
      if (dut.detector.locked && !last_detector_locked) begin
        detector_locks = detector_locks + 1;
        lock_edge = detector_edge - 1;
        if (attempt_active) begin
          record_attempt(lock_edge - attempt_start, " to lock");
        end
        attempt_active = 1'b0;
      end
      if (dut.detector.enable && !dut.detector.steady) begin
        if (dut.detector.locked) begin
          record_event($sformatf("lock lost after %0d", detector_edge - lock_edge));
        end else begin
          if (attempt_active) begin
            record_attempt(detector_edge - attempt_start, "");
            if (attempt_on_step) begin
              step_attempts = step_attempts + 1;
              if (detector_edge - attempt_start > longest_step_attempt) begin
                longest_step_attempt = detector_edge - attempt_start;
              end
            end
          end
          attempt_active = 1'b1;
          attempt_start = detector_edge;
          attempt_on_step = dut.detector.difference != last_difference;
        end
      end else if (!dut.detector.enable && last_enable && attempt_active) begin
        record_attempt(detector_edge - attempt_start, " until the loop opens");
        attempt_active = 1'b0;
      end
      earlier_difference = last_difference;
      last_difference = dut.detector.difference;
      last_enable = dut.detector.enable;
      last_detector_locked = dut.detector.locked;
      last_closed_preset = preset;
      last_cal_fail = cal_fail;
    end
  end

  // CHECKS
  task automatic check(input logic condition, input string message);
    case_checks = case_checks + 1;
    if (condition !== 1'b1) begin
      case_failures = case_failures + 1;
      $display("logic: FAIL %s: %s", case_name, message);
    end
  endtask

  task automatic begin_case(input string name, input string corner, input real fref_ghz, output logic ok);
    string path;
    case_name = name;
    case_checks = 0;
    case_failures = 0;
    path = {tables, "/plant_", corner, ".txt"};
    plant.load(path, ok);
    check(ok, {"plant table ", path, " loads"});
    half_period = 0.5 / fref_ghz;
    plant.period = 1.0 / fref_ghz;
    plant.scale = 1.0;
    plant.pump_dead = 1'b0;
    plant.fb_stopped = 1'b0;
    plant.held_error = 0.0;
    plant.vctrl = 0.0;
  endtask

  task automatic end_case;
    check(preset_without_hold == 0, $sformatf("hold high whenever preset is high (%0d edges without)", preset_without_hold));
    cases = cases + 1;
    failures = failures + case_failures;
    $display("logic: CASE %s %s checks = %0d failures = %0d", case_name, case_failures == 0 ? "PASS" : "MISS",
             case_checks, case_failures);
  endtask

  task automatic wait_cycles(input integer count);
    repeat (count) @(posedge clk);
  endtask

  // Reset for 8 cycles from a point between edges, with every output watched from there.
  task automatic apply_reset;
    hold_reset;
    @(negedge clk);
    rst_n = 1'b1;
    reset_cycle = cycle;
    wait_cycles(3);
  endtask

  task automatic hold_reset;
    @(negedge clk);
    #(half_period / 2.0);
    rst_n = 1'b0;
    watching = 1'b1;
    preset_without_hold = 0;
    locked_edges = 0;
    preset_rises = 0;
    band_changes = 0;
    last_preset = 1'b1;
    last_band = 4'd0;
    wait_cycles(8);
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
    reg_addr = AddressStatus;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    #(half_period / 2.0);
    data = reg_rdata;
    @(negedge clk);
    reg_addr = AddressStatus;
  endtask

  // Waits for locked or cal_fail, at most limit cycles; lock_cycle is -1 without lock.
  task automatic wait_outcome(input integer limit);
    integer start;
    start = cycle;
    lock_cycle = -1;
    while (!locked && !cal_fail && cycle - start < limit) begin
      @(posedge clk);
    end
    if (locked) begin
      lock_cycle = cycle;
    end
  endtask

  // PLANT FIGURES
  // A modulus is N in integer mode and I + F in fractional mode.
  function automatic real divide(input integer select);
    return 2.0 * (5 + select);
  endfunction

  function automatic integer nearest_band(input real modulus, input real fref_ghz);
    integer k;
    integer best;
    real distance;
    real best_distance;
    best = 0;
    best_distance = 1.0e9;
    for (k = 0; k < 16; k++) begin
      distance = plant.oscillator(k, plant.level[1]) / modulus - fref_ghz;
      distance = distance < 0.0 ? -distance : distance;
      if (distance < best_distance) begin
        best_distance = distance;
        best = k;
      end
    end
    return best;
  endfunction

  // The chosen band must be the nearest, or within one count of it.
  task automatic check_band(input integer select, input real fref_ghz);
    check_band_at(divide(select), fref_ghz);
  endtask

  task automatic check_band_at(input real modulus, input real fref_ghz);
    integer nearest;
    real chosen_distance;
    real nearest_distance;
    nearest = nearest_band(modulus, fref_ghz);
    chosen_distance = plant.oscillator(band, plant.level[1]) / modulus - fref_ghz;
    nearest_distance = plant.oscillator(nearest, plant.level[1]) / modulus - fref_ghz;
    chosen_distance = chosen_distance < 0.0 ? -chosen_distance : chosen_distance;
    nearest_distance = nearest_distance < 0.0 ? -nearest_distance : nearest_distance;
    check(band == nearest || chosen_distance - nearest_distance <= fref_ghz / 64.0,
          $sformatf("band %0d is the plant's nearest band %0d", band, nearest));
  endtask

  function automatic integer trim_formula(input integer low, input integer high);
    integer quotient;
    integer code;
    quotient = (2 * eislock_pkg::TrimConstant + (high - low)) / (2 * (high - low));
    code = quotient - 16;
    return code < 0 ? 0 : (code > 31 ? 31 : code);
  endfunction

  // The logic's two counts must match the plant within a count, and its code the formula.
  task automatic check_trim(input integer select);
    check_trim_at(divide(select));
  endtask

  task automatic check_trim_at(input real modulus);
    integer low;
    integer high;
    real expected_low;
    real expected_high;
    low = dut.pump_trim.count_low;
    high = dut.pump_trim.count_high;
    expected_low = plant.oscillator(band, plant.level[0]) / modulus * plant.period * eislock_pkg::TrimWindow;
    expected_high = plant.oscillator(band, plant.level[2]) / modulus * plant.period * eislock_pkg::TrimWindow;
    check(low - expected_low <= 1.25 && expected_low - low <= 1.25,
          $sformatf("low count %0d against the plant's %.2f", low, expected_low));
    check(high - expected_high <= 1.25 && expected_high - high <= 1.25,
          $sformatf("high count %0d against the plant's %.2f", high, expected_high));
    check(high > low && trim == trim_formula(low, high),
          $sformatf("trim %0d against the formula's %0d", trim, high > low ? trim_formula(low, high) : -1));
  endtask

  // Lock that holds for 512 more cycles with the feedback at the reference frequency.
  task automatic check_lock(input integer from_cycle, input string what);
    real error_ppm;
    check(lock_cycle >= 0, {"locked ", what});
    check(!cal_fail, "cal_fail stays low");
    if (lock_cycle >= 0) begin
      check(lock_cycle - from_cycle <= LockLimit,
            $sformatf("lock %0d cycles after %s, at most %0d", lock_cycle - from_cycle, what, LockLimit));
      locked_edges = 0;
      wait_cycles(512);
      check(locked_edges == 512, $sformatf("locked held for 512 cycles (%0d)", locked_edges));
      error_ppm = 1.0e6 * (plant.fb_frequency * plant.period - 1.0);
      check(error_ppm < 100.0 && error_ppm > -100.0, $sformatf("feedback within 100 ppm (%.1f ppm)", error_ppm));
      check(!preset && !hold, "loop closed while locked");
    end
  endtask

  task automatic check_open_fail(input string what);
    check(cal_fail, {"cal_fail ", what});
    check(locked_edges == 0, $sformatf("locked never asserted (%0d edges)", locked_edges));
    wait_cycles(64);
    check(preset && hold && vpreset_sel == 2'd1, "loop left open at the middle preset");
    check(locked_edges == 0 && cal_fail, "cal_fail held and locked low");
  endtask

  // CASES
  task automatic cold_start(input string name, input string corner, input integer select);
    logic ok;
    real fref;
    fref = 0.4;
    begin_case(name, corner, fref, ok);
    apply_reset;
    if (select != 3) begin
      write_register(AddressDivide, 8'(select));
    end
    wait_outcome(4 * LockLimit);
    check_band(select, fref);
    check_trim(select);
    check_lock(reset_cycle, "from reset");
    if (lock_cycle >= 0) begin
      $display("logic: NOTE %s band %0d trim %0d lock after %0d cycles", name, band, trim, lock_cycle - reset_cycle);
    end
    end_case;
  endtask

  task automatic out_of_band(input string name, input logic high_end, input real beyond);
    logic ok;
    real fref;
    begin_case(name, "tt", 0.4, ok);
    if (high_end) begin
      fref = (1.0 + beyond) * plant.oscillator(0, plant.level[2]) / 16.0;
    end else begin
      fref = plant.oscillator(15, plant.level[0]) / 16.0 / (1.0 + beyond);
    end
    half_period = 0.5 / fref;
    plant.period = 1.0 / fref;
    apply_reset;
    wait_outcome(4 * LockLimit);
    check(band == (high_end ? 4'd0 : 4'd15), $sformatf("search ends at band %0d", band));
    check_open_fail($sformatf("for a reference %.1f%% beyond the range", 100.0 * beyond));
    end_case;
  endtask

  // A target between the middle frequencies of bands 5 and 6 at N = 12, nearer one of them.
  task automatic band_edge(input string name, input real fraction);
    logic ok;
    real fref;
    begin_case(name, "tt", 0.4, ok);
    fref = (plant.oscillator(5, plant.level[1]) * (1.0 - fraction) + plant.oscillator(6, plant.level[1]) * fraction) / 12.0;
    half_period = 0.5 / fref;
    plant.period = 1.0 / fref;
    apply_reset;
    write_register(AddressDivide, 8'd1);
    wait_outcome(4 * LockLimit);
    check(band == (fraction > 0.5 ? 4'd6 : 4'd5), $sformatf("band %0d is the nearer of 5 and 6", band));
    check_band(1, fref);
    check_trim(1);
    check_lock(reset_cycle, "from reset");
    end_case;
  endtask

  // A write opens the loop at the middle preset at once. The search starts again at band 8
  // once the modulator drives the new setting, which takes a few tens of fb cycles.
  task automatic check_restart(input string name, input integer write_cycle);
    integer wait_length;
    wait_cycles(6);
    check(preset && hold && vpreset_sel == 2'd1, "the write opens the loop at the middle preset");
    while (!dut.band_start && cycle - write_cycle < 300) begin
      @(posedge clk);
    end
    wait_length = cycle - write_cycle;
    wait_cycles(2);
    check(preset && hold && vpreset_sel == 2'd1 && band == 4'd8 && wait_length <= 64,
          $sformatf("the search starts again at band 8 %0d cycles after the write, within 64", wait_length));
    $display("logic: NOTE %s the search starts again %0d cycles after the write", name, wait_length);
  endtask

  task automatic divide_during_trim;
    logic ok;
    integer write_cycle;
    integer start;
    begin_case("divide_write_during_trim", "tt", 0.4, ok);
    apply_reset;
    start = cycle;
    while (vpreset_sel != 2'd0 && cycle - start < LockLimit) begin
      @(posedge clk);
    end
    check(vpreset_sel == 2'd0, "trim reached its low level");
    wait_cycles(100);
    write_register(AddressDivide, 8'd0);
    write_cycle = cycle;
    check_restart("divide_write_during_trim", write_cycle);
    check(locked_edges == 0, "no lock before the write");
    wait_outcome(4 * LockLimit);
    check(nsel == 2'd0, "nsel follows the write");
    check_band(0, 0.4);
    check_trim(0);
    check_lock(write_cycle, "from the write");
    $display("logic: NOTE divide_write_during_trim lock after %0d cycles from the write", lock_cycle - write_cycle);
    end_case;
  endtask

  task automatic reset_during_search;
    logic ok;
    begin_case("reset_during_search", "tt", 0.4, ok);
    apply_reset;
    wait_cycles(64 + 150);
    check(preset && vpreset_sel == 2'd1 && !locked, "search in progress");
    @(negedge clk);
    rst_n = 1'b0;
    #(0.1);
    check(!en && preset && hold && !locked && !cal_fail && band == 4'd0 && trim == 5'd0 && nsel == 2'd3 && vpreset_sel == 2'd1,
          "outputs at their reset values at once");
    check(!fractional && mp == 3'd4 && !ms && !mh, "fractional flag and divider code at their reset values at once");
    wait_cycles(5);
    check(!en && preset && hold && !locked && !cal_fail && band == 4'd0, "outputs held in reset");
    @(negedge clk);
    rst_n = 1'b1;
    reset_cycle = cycle;
    wait_outcome(4 * LockLimit);
    check_band(3, 0.4);
    check_trim(3);
    check_lock(reset_cycle, "from the second reset");
    end_case;
  endtask

  task automatic feedback_stops;
    logic ok;
    integer stop_cycle;
    integer start;
    begin_case("feedback_stops", "tt", 0.4, ok);
    apply_reset;
    wait_outcome(4 * LockLimit);
    check(lock_cycle >= 0, "locked before the stop");
    wait_cycles(100);
    plant.fb_stopped = 1'b1;
    stop_cycle = cycle;
    while (locked && cycle - stop_cycle < 64) begin
      @(posedge clk);
    end
    check(!locked && cycle - stop_cycle <= 8, $sformatf("locked drops %0d cycles after the stop", cycle - stop_cycle));
    $display("logic: NOTE feedback_stops locked drops %0d cycles after the stop", cycle - stop_cycle);
    locked_edges = 0;
    start = cycle;
    while (!cal_fail && cycle - start < 4 * LockLimit) begin
      @(posedge clk);
    end
    check_open_fail("after the feedback stops");
    end_case;
  endtask

  // Without fb a written setting never reaches the divider, so the search starts after the
  // sequencer's time-out, finds no feedback and fails.
  task automatic write_without_feedback;
    logic ok;
    integer write_cycle;
    integer start;
    begin_case("write_without_feedback", "tt", 0.4, ok);
    apply_reset;
    wait_outcome(4 * LockLimit);
    check(lock_cycle >= 0, "locked before the stop");
    plant.fb_stopped = 1'b1;
    write_register(AddressDivide, 8'd2);
    write_cycle = cycle;
    while (!dut.band_start && cycle - write_cycle < 400) begin
      @(posedge clk);
    end
    check(dut.band_start && cycle - write_cycle >= 256 && cycle - write_cycle <= 260,
          $sformatf("the search starts %0d cycles after the write, at the 256-cycle time-out", cycle - write_cycle));
    locked_edges = 0;
    start = cycle;
    while (!cal_fail && cycle - start < 4 * LockLimit) begin
      @(posedge clk);
    end
    check_open_fail("after a write without feedback");
    end_case;
  endtask

  task automatic band_override;
    logic ok;
    begin_case("band_override", "tt", 0.4, ok);
    apply_reset;
    write_register(AddressBand, 8'h13);
    wait_cycles(2);
    band_changes = 0;
    wait_outcome(4 * LockLimit);
    check(band == 4'd3 && band_changes == 0, $sformatf("band stays at the override 3 (%0d changes)", band_changes));
    check_trim(3);
    check_lock(reset_cycle, "from reset");
    end_case;
  endtask

  task automatic trim_override;
    logic ok;
    logic [7:0] data;
    begin_case("trim_override", "tt", 0.4, ok);
    apply_reset;
    write_register(AddressTrim, 8'h27);
    wait_outcome(4 * LockLimit);
    check(trim == 5'd7, $sformatf("trim %0d is the override 7", trim));
    read_register(AddressTrim, data);
    check(data == 8'h27, $sformatf("TRIM reads back %02x", data));
    check_band(3, 0.4);
    check_lock(reset_cycle, "from reset");
    end_case;
  endtask

  task automatic bypass_and_registers;
    logic ok;
    logic [7:0] data;
    begin_case("bypass_and_registers", "tt", 0.4, ok);
    apply_reset;
    read_register(AddressDivide, data);
    check(data == 8'h03, $sformatf("DIVIDE resets to 3 (%02x)", data));
    write_register(AddressControl, 8'h01);
    check(bypass, "bypass follows CONTROL");
    read_register(AddressControl, data);
    check(data == 8'h01, $sformatf("CONTROL reads back %02x", data));
    write_register(AddressBand, 8'h05);
    read_register(AddressBand, data);
    check(data == 8'h05, $sformatf("BAND reads back %02x", data));
    wait_outcome(4 * LockLimit);
    check_band(3, 0.4);
    check_lock(reset_cycle, "from reset with bypass set");
    read_register(AddressStatus, data);
    check(data == 8'h05, $sformatf("STATUS reads locked and ready (%02x)", data));
    write_register(AddressStatus, 8'h00);
    read_register(AddressStatus, data);
    check(data == 8'h05, $sformatf("a write leaves STATUS alone (%02x)", data));
    write_register(AddressControl, 8'h00);
    check(!bypass && locked, "bypass clears and lock stays");
    end_case;
  endtask

  // A case that locks at N = 10 on the tt table and holds 100 cycles before its drift.
  task automatic lock_before_drift(input string name, output logic ok);
    begin_case(name, "tt", 0.4, ok);
    apply_reset;
    write_register(AddressDivide, 8'd0);
    wait_outcome(4 * LockLimit);
    check(lock_cycle >= 0, "locked before the drift");
    wait_cycles(100);
  endtask

  // At N = 10 the oscillator slows by 25% after lock, faster than the loop can follow.
  task automatic loss_of_lock;
    logic ok;
    integer drop_cycle;
    integer start;
    lock_before_drift("loss_of_lock", ok);
    plant.scale = 0.75;
    start = cycle;
    while (locked && cycle - start < 512) begin
      @(posedge clk);
    end
    drop_cycle = cycle;
    check(!locked, $sformatf("locked drops %0d cycles after a 25%% drift", drop_cycle - start));
    $display("logic: NOTE loss_of_lock locked drops %0d cycles after the drift", drop_cycle - start);
    wait_cycles(4);
    check(preset && hold, "a new search starts");
    wait_outcome(4 * LockLimit);
    check_band(0, 0.4);
    check_trim(0);
    check_lock(drop_cycle, "after the loss");
    $display("logic: NOTE loss_of_lock band %0d trim %0d lock again after %0d cycles", band, trim, lock_cycle - drop_cycle);
    end_case;
  endtask

  // The pump does nothing after close, so the loop slips 1% of the cycles.
  task automatic slipping_loop;
    logic ok;
    real fref;
    integer start;
    begin_case("slipping_loop_times_out", "tt", 0.4, ok);
    fref = plant.oscillator(2, plant.level[1]) / 16.0 / 1.01;
    half_period = 0.5 / fref;
    plant.period = 1.0 / fref;
    plant.pump_dead = 1'b1;
    apply_reset;
    start = cycle;
    wait_outcome(4 * LockLimit);
    check(band == 4'd2, $sformatf("band %0d is 2", band));
    check_open_fail("after the close times out");
    end_case;
  endtask

  // After close the feedback is held off the reference by error, as a loop pinned at a rail
  // would be. The detector must never see lock, so the sequencer times out. The run goes on
  // through any lock to show what a detector that sees one does.
  task automatic held_off(input string name, input real error);
    logic ok;
    integer start;
    real expected;
    string outcome;
    begin_case(name, "tt", 0.4, ok);
    plant.held_error = error;
    apply_reset;
    start_tracking;
    start = cycle;
    while (!cal_fail && cycle - start < 4 * LockLimit) begin
      @(posedge clk);
    end
    tracking = 1'b0;
    expected = 2.0 / (error < 0.0 ? -error : error);
    check(detector_locks == 0, $sformatf("the detector never sees lock (%0d locks)", detector_locks));
    check(step_attempts > 0, "an attempt starts on a step of the difference and runs to its miss");
    check(longest_step_attempt >= 480 && longest_step_attempt < LockCycles,
          $sformatf("the longest such attempt lasts %0d cycles, from 480 to below %0d (2/e = %.0f)",
                    longest_step_attempt, LockCycles, expected));
    if (fail_edge < 0) begin
      outcome = $sformatf("%0d locks and no cal_fail in %0d cycles", detector_locks, cycle - start);
    end else begin
      outcome = $sformatf("cal_fail %0d cycles after close", fail_edge - close_edge);
    end
    check(fail_edge >= 0 && fail_edge - close_edge >= LockTimeout && fail_edge - close_edge <= LockTimeout + 2,
          $sformatf("%s, at the %0d-cycle time-out", outcome, LockTimeout));
    check_open_fail("after the close times out");
    $display("logic: NOTE %s attempts %s, %s", name, attempt_log, outcome);
    end_case;
  endtask

  // At N = 10 the oscillator slows by a small step every cycle after lock, so vctrl climbs
  // to vdd and the feedback then falls behind. The drift stops where locked drops.
  task automatic drift_into_rail;
    logic ok;
    integer start;
    integer rail_cycle;
    integer drop_cycle;
    real rail_scale;
    lock_before_drift("drift_into_rail", ok);
    start = cycle;
    rail_cycle = -1;
    while (locked && cycle - start < 20000) begin
      @(posedge clk);
      plant.scale = plant.scale - 1.0e-4;
      if (rail_cycle < 0 && plant.vctrl >= plant.vdd) begin
        rail_cycle = cycle;
        rail_scale = plant.scale;
      end
    end
    drop_cycle = cycle;
    check(plant.fb_frequency * plant.period < 1.0,
          $sformatf("the feedback is slower than the reference at the drop (%.2f%%)",
                    100.0 * (plant.fb_frequency * plant.period - 1.0)));
    check(rail_cycle >= 0, $sformatf("vctrl reaches vdd (%.3f V at scale %.4f)", plant.vctrl, plant.scale));
    check(!locked && rail_cycle >= 0 && drop_cycle > rail_cycle,
          $sformatf("locked holds to the rail and drops after it (rail %0d, drop %0d cycles after the drift starts)",
                    rail_cycle - start, drop_cycle - start));
    wait_cycles(4);
    check(preset && hold, "a new search starts");
    wait_outcome(4 * LockLimit);
    check_band(0, 0.4);
    check_trim(0);
    check_lock(drop_cycle, "after the drop");
    $display("logic: NOTE drift_into_rail vctrl at vdd at scale %.4f, locked drops %0d cycles after the rail", rail_scale,
             drop_cycle - rail_cycle);
    $display("logic: NOTE drift_into_rail band %0d trim %0d lock again after %0d cycles at scale %.4f", band, trim,
             lock_cycle - drop_cycle, plant.scale);
    end_case;
  endtask

  // STATUS[2] reads reset_n. A write on the first edge after rst_n rises is dropped, and a
  // write presented in the first cycle where ready reads 1 is taken.
  task automatic first_write_after_reset;
    logic ok;
    logic [7:0] data;
    integer release_cycle;
    begin_case("first_write_after_reset", "tt", 0.4, ok);
    hold_reset;
    @(negedge clk);
    rst_n = 1'b1;
    reset_cycle = cycle;
    release_cycle = cycle;
    reg_addr = AddressStatus;
    #(half_period / 2.0);
    check(reg_rdata[2] == 1'b0, $sformatf("STATUS reads ready = 0 as the first write is presented (%02x)", reg_rdata));
    reg_we = 1'b1;
    reg_addr = AddressDivide;
    reg_wdata = 8'd0;
    @(negedge clk);
    reg_we = 1'b0;
    reg_addr = AddressStatus;
    #(half_period / 2.0);
    while (reg_rdata[2] !== 1'b1 && cycle - release_cycle < 8) begin
      @(negedge clk);
      #(half_period / 2.0);
    end
    check(reg_rdata[2] === 1'b1 && cycle - release_cycle <= 2,
          $sformatf("ready reads 1 %0d edges after rst_n rises, within 2", cycle - release_cycle));
    reg_addr = AddressDivide;
    #(half_period / 8.0);
    check(reg_rdata == 8'h03, $sformatf("the first write is dropped and DIVIDE reads 3 (%02x)", reg_rdata));
    reg_we = 1'b1;
    reg_wdata = 8'd0;
    @(negedge clk);
    reg_we = 1'b0;
    reg_addr = AddressStatus;
    read_register(AddressDivide, data);
    check(data == 8'h00, $sformatf("the write made once ready reads 1 is taken (%02x)", data));
    wait_outcome(4 * LockLimit);
    check_band(0, 0.4);
    check_trim(0);
    check_lock(reset_cycle, "from reset");
    if (lock_cycle >= 0) begin
      $display("logic: NOTE first_write_after_reset band %0d trim %0d lock after %0d cycles", band, trim,
               lock_cycle - reset_cycle);
    end
    end_case;
  endtask

  // FRACTIONAL MODE
  task automatic begin_fractional(input string name, input string corner, input real fref_ghz, output logic ok);
    begin_case(name, corner, fref_ghz, ok);
    $display("logic: FRACTIONAL %s", name);
  endtask

  function automatic logic [7:0] mode_value(input integer whole);
    return {4'(whole - 10), 4'b0001};
  endfunction

  function automatic real modulus_of(input integer whole, input integer fraction);
    return whole + fraction / 65536.0;
  endfunction

  task automatic write_fractional(input integer whole, input integer fraction);
    write_register(AddressFractionLow, 8'(fraction));
    write_register(AddressFractionHigh, 8'(fraction >> 8));
    write_register(AddressMode, mode_value(whole));
  endtask

  // Lock that holds for 512 more cycles with the oscillator's mean at the modulus times
  // fref. The oscillator phase at each reference edge less the modulus a cycle is averaged
  // over the first and the last 64 edges, so the modulator's steps average out.
  task automatic check_lock_at(input integer from_cycle, input string what, input real modulus);
    real drift;
    real first_mean;
    real last_mean;
    real error_ppm;
    integer k;
    check(lock_cycle >= 0, {"locked ", what});
    check(!cal_fail, "cal_fail stays low");
    if (lock_cycle >= 0) begin
      check(lock_cycle - from_cycle <= LockLimit,
            $sformatf("lock %0d cycles after %s, at most %0d", lock_cycle - from_cycle, what, LockLimit));
      locked_edges = 0;
      first_mean = 0.0;
      last_mean = 0.0;
      for (k = 0; k < 512; k++) begin
        @(posedge clk);
        #(0.01);
        drift = plant.oscillator_phase - k * modulus;
        if (k < 64) begin
          first_mean = first_mean + drift / 64.0;
        end else if (k >= 448) begin
          last_mean = last_mean + drift / 64.0;
        end
      end
      check(locked_edges == 512, $sformatf("locked held for 512 cycles (%0d)", locked_edges));
      error_ppm = 1.0e6 * (last_mean - first_mean) / (448.0 * modulus);
      check(error_ppm < 100.0 && error_ppm > -100.0,
            $sformatf("oscillator within 100 ppm of %.5f times the reference (%.1f ppm)", modulus, error_ppm));
      $display("logic: NOTE %s oscillator %.1f ppm from %.5f times the reference", case_name, error_ppm, modulus);
      check(!preset && !hold, "loop closed while locked");
    end
  endtask

  task automatic fractional_cold_start(input string name, input string corner, input integer whole,
                                       input integer fraction);
    logic ok;
    real modulus;
    modulus = modulus_of(whole, fraction);
    begin_fractional(name, corner, 0.4, ok);
    apply_reset;
    write_fractional(whole, fraction);
    wait_outcome(4 * LockLimit);
    check(fractional && plant.fractional_running, "the fractional divider runs");
    check_band_at(modulus, 0.4);
    check_trim_at(modulus);
    check_lock_at(reset_cycle, "from reset", modulus);
    if (lock_cycle >= 0) begin
      $display("logic: NOTE %s band %0d trim %0d lock after %0d cycles", name, band, trim, lock_cycle - reset_cycle);
    end
    end_case;
  endtask

  // Integer N = 12, then I + F = 13.6, then integer again, each to lock.
  task automatic fractional_switch;
    logic ok;
    logic [7:0] data;
    integer fraction;
    integer write_cycle;
    real modulus;
    fraction = 39322;
    modulus = modulus_of(13, fraction);
    begin_fractional("fractional_switch_and_back", "tt", 0.4, ok);
    apply_reset;
    write_register(AddressDivide, 8'd1);
    wait_outcome(4 * LockLimit);
    check_band(1, 0.4);
    check_trim(1);
    check_lock(reset_cycle, "at N = 12 in integer mode");
    check(!fractional && mp == 3'd2 && !ms && !mh, $sformatf("integer code %0d %0d %0d is N = 12 with h = 0", mp, ms, mh));

    write_register(AddressFractionLow, 8'(fraction));
    write_register(AddressFractionHigh, 8'(fraction >> 8));
    write_register(AddressMode, mode_value(13) | 8'h08);
    write_cycle = cycle;
    read_register(AddressFractionLow, data);
    check(data == 8'(fraction), $sformatf("FRAC_LO reads back %02x", data));
    read_register(AddressFractionHigh, data);
    check(data == 8'(fraction >> 8), $sformatf("FRAC_HI reads back %02x", data));
    read_register(AddressMode, data);
    check(data == mode_value(13), $sformatf("MODE reads back %02x with the reserved bit 0", data));
    check(preset && hold && !locked, "the MODE write restarts the calibration");
    wait_outcome(4 * LockLimit);
    check(fractional && plant.fractional_running, "the fractional divider runs");
    check_band_at(modulus, 0.4);
    check_trim_at(modulus);
    check_lock_at(write_cycle, "in fractional mode from the switch", modulus);
    if (lock_cycle >= 0) begin
      $display("logic: NOTE fractional_switch_and_back band %0d trim %0d lock after %0d cycles in fractional mode",
               band, trim, lock_cycle - write_cycle);
    end

    write_register(AddressMode, 8'h30);
    write_cycle = cycle;
    wait_cycles(4);
    check(preset && hold && !locked, "the MODE write back restarts the calibration");
    wait_outcome(4 * LockLimit);
    check(!fractional && !plant.fractional_running, "the integer divider runs again");
    check(nsel == 2'd1 && mp == 3'd2 && !ms && !mh, "DIVIDE's N = 12 with h = 0 again");
    check_band(1, 0.4);
    check_trim(1);
    check_lock(write_cycle, "back in integer mode");
    end_case;
  endtask

  // I + F of 11.25, then F and I written during the band search for 14.75.
  task automatic fractional_write_during_search;
    logic ok;
    integer write_cycle;
    real modulus;
    modulus = modulus_of(14, 49152);
    begin_fractional("fractional_write_during_search", "tt", 0.4, ok);
    apply_reset;
    write_fractional(11, 16384);
    wait_cycles(64 + 150);
    check(preset && vpreset_sel == 2'd1 && !locked, "search in progress");
    write_register(AddressFractionHigh, 8'(49152 >> 8));
    write_register(AddressMode, mode_value(14));
    write_cycle = cycle;
    check_restart("fractional_write_during_search", write_cycle);
    wait_outcome(4 * LockLimit);
    check_band_at(modulus, 0.4);
    check_trim_at(modulus);
    check_lock_at(write_cycle, "from the write", modulus);
    end_case;
  endtask

  // A fractional target 1.5% beyond the fastest or slowest band.
  task automatic fractional_out_of_band(input string name, input logic high_end, input integer whole,
                                        input integer fraction);
    logic ok;
    real fref;
    real modulus;
    modulus = modulus_of(whole, fraction);
    begin_fractional(name, "tt", 0.4, ok);
    if (high_end) begin
      fref = 1.015 * plant.oscillator(0, plant.level[2]) / modulus;
    end else begin
      fref = plant.oscillator(15, plant.level[0]) / modulus / 1.015;
    end
    half_period = 0.5 / fref;
    plant.period = 1.0 / fref;
    apply_reset;
    write_fractional(whole, fraction);
    wait_outcome(4 * LockLimit);
    check(fractional && plant.fractional_running, "the fractional divider runs");
    check(band == (high_end ? 4'd0 : 4'd15), $sformatf("search ends at band %0d", band));
    check_open_fail($sformatf("for I + F = %.4f beyond the range", modulus));
    end_case;
  endtask

  // Reset while locked in fractional mode returns every register and code to integer N = 16.
  task automatic reset_in_fractional;
    logic ok;
    logic [7:0] data;
    begin_fractional("reset_in_fractional", "tt", 0.4, ok);
    apply_reset;
    write_fractional(12, 32768);
    wait_outcome(4 * LockLimit);
    check(lock_cycle >= 0 && fractional, "locked in fractional mode before the reset");
    wait_cycles(100);
    @(negedge clk);
    rst_n = 1'b0;
    #(0.1);
    check(!fractional && mp == 3'd4 && !ms && !mh && !en && preset && hold && !locked,
          "fractional flag and divider code at their reset values at once");
    wait_cycles(5);
    check(!fractional && mp == 3'd4 && !ms && !mh, "held in reset");
    @(negedge clk);
    rst_n = 1'b1;
    reset_cycle = cycle;
    wait_cycles(3);
    read_register(AddressMode, data);
    check(data == 8'h00, $sformatf("MODE reads 00 after reset (%02x)", data));
    read_register(AddressFractionHigh, data);
    check(data == 8'h00, $sformatf("FRAC_HI reads 00 after reset (%02x)", data));
    wait_outcome(4 * LockLimit);
    check(!plant.fractional_running && mp == 3'd4 && !ms && !mh, "the integer divider runs at N = 16");
    check_band(3, 0.4);
    check_trim(3);
    check_lock(reset_cycle, "from the reset");
    end_case;
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("tables=%s", tables)) begin
      tables = "tests/cases/logic";
    end
    cold_start("cold_tt_n10", "tt", 0);
    cold_start("cold_tt_n12", "tt", 1);
    cold_start("cold_tt_n14", "tt", 2);
    cold_start("cold_tt_n16", "tt", 3);
    cold_start("cold_ss_n10", "ss", 0);
    cold_start("cold_ss_n12", "ss", 1);
    cold_start("cold_ss_n14", "ss", 2);
    cold_start("cold_ss_n16", "ss", 3);
    cold_start("cold_ff_n10", "ff", 0);
    cold_start("cold_ff_n12", "ff", 1);
    cold_start("cold_ff_n14", "ff", 2);
    cold_start("cold_ff_n16", "ff", 3);
    out_of_band("beyond_highest_band", 1'b1, 0.015);
    out_of_band("beyond_lowest_band", 1'b0, 0.015);
    out_of_band("beyond_highest_band_1pct", 1'b1, 0.01);
    out_of_band("beyond_lowest_band_1pct", 1'b0, 0.01);
    band_edge("band_edge_nearer_slower", 0.7);
    band_edge("band_edge_nearer_faster", 0.3);
    divide_during_trim;
    reset_during_search;
    feedback_stops;
    write_without_feedback;
    band_override;
    trim_override;
    bypass_and_registers;
    loss_of_lock;
    slipping_loop;
    held_off("held_slow_0p4pct", -0.004);
    held_off("held_fast_0p4pct", 0.004);
    drift_into_rail;
    first_write_after_reset;
    fractional_cold_start("fractional_tt_12p3", "tt", 12, 19661);
    fractional_cold_start("fractional_ss_10p01", "ss", 10, 655);
    fractional_cold_start("fractional_ff_15p99", "ff", 15, 64881);
    fractional_switch;
    fractional_write_during_search;
    fractional_out_of_band("fractional_beyond_highest_band", 1'b1, 10, 32768);
    fractional_out_of_band("fractional_beyond_lowest_band", 1'b0, 15, 32768);
    reset_in_fractional;
    $display("logic: SUMMARY cases = %0d failures = %0d reset_unknowns = %0d", cases, failures, reset_unknowns);
    $display("logic: COMPLETE");
    $finish;
  end

endmodule
