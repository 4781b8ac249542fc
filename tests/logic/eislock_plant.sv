// Behavioural oscillator, dividers, preset and loop around the control logic.
`timescale 1ns / 1fs

module eislock_plant (
  input  logic       clk,
  input  logic       en,
  input  logic       hold,
  input  logic       preset,
  input  logic [1:0] vpreset_sel,
  input  logic [3:0] band,
  input  logic [4:0] trim,
  input  logic [1:0] nsel,
  input  logic       fractional,
  input  logic [2:0] mp,
  input  logic       ms,
  input  logic       mh,
  output logic       fb
);

  // TABLE
  // Oscillator frequency (GHz) of each band at the low, middle and high preset levels.
  real vdd;
  real level[0:2];
  real frequency[0:47];
  integer table_bands;

  // CONDITIONS
  real    period;      // reference period (ns), set with the clock
  real    scale;       // oscillator drift against the table
  logic   pump_dead;   // the closed loop does not move vctrl
  logic   fb_stopped;  // the divider output stops
  real    held_error;  // fb held this fraction off the reference while closed, 0 off

  // STATE
  real    vctrl;
  real    vhold;
  real    phase;       // feedback cycles
  real    fb_frequency;
  real    oscillator_phase;      // oscillator cycles at the last reference edge
  real    oscillator_frequency;  // GHz until the next reference edge
  real    last_edge;
  real    slip;
  integer closed_edges;
  logic   was_closed;

  // FRACTIONAL DIVIDER
  // In fractional mode the divider counts N = 2 P + S whole cycles from its own terminal
  // state and delays the edge by h half cycles, so a period is N + (h - h before) / 2. A
  // code on the pins at a rising fb edge sets the period that this edge starts: the code
  // the logic drives after edge k sets the period from edge k + 1 to k + 2, a latency of
  // one code. The falling edge comes halfway through the period.
  logic   fractional_running;
  integer fractional_rises;
  real    rise_phase;  // oscillator phase of the last rising fb edge
  real    modulus;     // oscillator cycles from that edge to the next
  logic   fall_due;
  logic   last_h;
  event   frequency_set;

  // LOOP
  // A sampled second-order loop in reference cycles, with the error clipped to one cycle
  // like a phase-frequency detector. Its gain follows Icp Kvco / N through the trim code, so
  // it equals the nominal gain when the code meets the trim formula. The loop settles with
  // the feedback 0.1 cycle behind the reference so that fb and clk edges never coincide.
  localparam real Proportional = 0.1;
  localparam real Integral = 0.004;
  localparam real Offset = 0.1;
  localparam real Slew = 0.2835;  // 1 - exp(-1/3): settles in 16 cycles
  real trim_constant;

  initial begin
    vdd          = 0.7;
    level[0]     = 0.25;
    level[1]     = 0.35;
    level[2]     = 0.45;
    table_bands  = 0;
    period       = 2.5;
    scale        = 1.0;
    pump_dead    = 1'b0;
    fb_stopped   = 1'b0;
    held_error   = 0.0;
    vctrl        = 0.0;
    vhold        = 0.0;
    phase        = 0.0;
    fb_frequency = 0.0;
    oscillator_phase = 0.0;
    oscillator_frequency = 0.0;
    fractional_running = 1'b0;
    fractional_rises = 0;
    rise_phase = 0.0;
    modulus = 0.0;
    fall_due = 1'b0;
    last_h = 1'b0;
    last_edge    = 0.0;
    slip         = 0.0;
    closed_edges = 0;
    was_closed   = 1'b0;
    fb           = 1'b0;
    trim_constant = real'(eislock_pkg::TrimConstant);
  end

  // Table file: a comment line, then "vdd V", "level V V V" and 16 lines "band k F F F".
  task automatic load(input string path, output logic ok);
    integer file;
    integer items;
    integer index;
    integer k;
    integer status;
    real    low;
    real    middle;
    real    high;
    string  header;
    ok = 1'b0;
    table_bands = 0;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("logic: ERROR cannot open %s", path);
      return;
    end
    status = $fgets(header, file);
    items = $fscanf(file, "vdd %f\n", vdd);
    if (items != 1) begin
      $display("logic: ERROR %s has no vdd line", path);
      $fclose(file);
      return;
    end
    items = $fscanf(file, "level %f %f %f\n", level[0], level[1], level[2]);
    if (items != 3 || !(level[0] < level[1] && level[1] < level[2])) begin
      $display("logic: ERROR %s has no rising level line", path);
      $fclose(file);
      return;
    end
    for (k = 0; k < 16; k++) begin
      items = $fscanf(file, "band %d %f %f %f\n", index, low, middle, high);
      if (items != 4 || index != k) begin
        $display("logic: ERROR %s band line %0d is garbled", path, k);
        $fclose(file);
        return;
      end
      frequency[3*k] = low;
      frequency[3*k+1] = middle;
      frequency[3*k+2] = high;
    end
    $fclose(file);
    table_bands = 16;
    ok = 1'b1;
  endtask

  function automatic integer divide_ratio(input logic [1:0] select);
    return 2 * (5 + select);
  endfunction

  // Piecewise-linear in vctrl through the three levels, extended by the end segments.
  function automatic real oscillator(input integer k, input real v);
    real f;
    real floor_value;
    if (v <= level[1]) begin
      f = frequency[3*k] + (frequency[3*k+1] - frequency[3*k]) * (v - level[0]) / (level[1] - level[0]);
    end else begin
      f = frequency[3*k+1] + (frequency[3*k+2] - frequency[3*k+1]) * (v - level[1]) / (level[2] - level[1]);
    end
    floor_value = 0.05 * frequency[3*k];
    return scale * (f > floor_value ? f : floor_value);
  endfunction

  // REFERENCE EDGE
  always @(posedge clk) begin
    real now;
    real error;
    real gain;
    real boundary;
    real delay;
    integer edge_index;

    now = $realtime;
    oscillator_phase = oscillator_phase + oscillator_frequency * (now - last_edge);
    if (!fb_stopped && fractional_running) begin
      phase = fractional_rises + (oscillator_phase - rise_phase) / modulus;
    end else if (!fb_stopped) begin
      phase = phase + fb_frequency * (now - last_edge);
    end
    last_edge = now;

    // MODE CHANGE
    // The fractional divider takes over from the last integer rising edge with the integer
    // modulus, and hands back the phase it has reached.
    if (fractional === 1'b1 && !fractional_running && (^nsel) !== 1'bx) begin
      fractional_rises = $rtoi($floor(phase));
      modulus = divide_ratio(nsel);
      rise_phase = oscillator_phase - (phase - fractional_rises) * modulus;
      fall_due = phase - fractional_rises < 0.5;
      last_h = 1'b0;
      fractional_running = 1'b1;
    end else if (fractional !== 1'b1 && fractional_running) begin
      fractional_running = 1'b0;
    end

    // Outputs of the logic are unknown before its first reset. The test is a reduction XOR
    // because this Icarus reads $isunknown as true inside an if.
    if ((^{en, hold, preset, vpreset_sel, band, trim, nsel}) === 1'bx) begin
      fb_frequency = 0.0;
    end else if (preset) begin
      if (en) begin
        vctrl = vctrl + (level[vpreset_sel < 2'd3 ? vpreset_sel : 1] - vctrl) * Slew;
      end
      vhold = vctrl;
      was_closed = 1'b0;
    end else if (hold) begin
      was_closed = 1'b0;
    end else begin
      if (!was_closed) begin
        slip = $floor(closed_edges - phase + 0.5);
        was_closed = 1'b1;
      end
      error = closed_edges - phase - slip - Offset;
      if (error > 1.0) begin
        slip = slip + error - 1.0;
        error = 1.0;
      end else if (error < -1.0) begin
        slip = slip + error + 1.0;
        error = -1.0;
      end
      if (!pump_dead) begin
        gain = (16 + trim) * (level[2] - level[0]) * 256.0 / trim_constant;
        vhold = vhold + Integral * gain * error;
        vhold = vhold < 0.0 ? 0.0 : (vhold > vdd ? vdd : vhold);
        vctrl = vhold + Proportional * gain * error;
        vctrl = vctrl < 0.0 ? 0.0 : (vctrl > vdd ? vdd : vctrl);
      end
    end
    closed_edges = closed_edges + 1;

    // FEEDBACK EDGES
    // Integer edges up to the next reference edge are scheduled at the frequency just set.
    // Fractional edges are timed one at a time by the divider below.
    if ((^{band, nsel}) !== 1'bx) begin
      oscillator_frequency = table_bands == 16 ? oscillator(band, vctrl) : 0.0;
      fb_frequency = oscillator_frequency / divide_ratio(nsel);
    end
    if (fractional_running) begin
      -> frequency_set;
      fb_frequency = 0.0;
    end
    // Held feedback while closed
    if (held_error != 0.0 && preset === 1'b0) begin
      fb_frequency = (1.0 + held_error) / period;
    end
    if (!fractional_running && !fb_stopped && fb_frequency > 0.0) begin
      edge_index = $rtoi($floor(2.0 * phase)) + 1;
      boundary = 0.5 * edge_index;
      while (boundary <= phase + fb_frequency * period) begin
        delay = (boundary - phase) / fb_frequency;
        fb <= #(delay) (edge_index % 2 == 0);
        edge_index = edge_index + 1;
        boundary = 0.5 * edge_index;
      end
    end
  end

  // FRACTIONAL EDGES
  // The next edge is timed at the oscillator frequency set on the last reference edge. An
  // edge that would fall after the next reference edge waits for that edge's frequency.
  always begin : fractional_edges
    real target;
    real delay;
    real now;
    integer whole_cycles;
    @(frequency_set);
    while (fractional_running && !fb_stopped && oscillator_frequency > 0.0) begin
      now = $realtime;
      target = fall_due ? rise_phase + 0.5 * modulus : rise_phase + modulus;
      delay = (target - oscillator_phase) / oscillator_frequency - (now - last_edge);
      delay = delay < 0.0 ? 0.0 : delay;
      if (now + delay >= last_edge + period - 1.0e-5) begin
        @(frequency_set);
      end else begin
        #(delay);
        if (fall_due) begin
          fb = 1'b0;
          fall_due = 1'b0;
        end else begin
          // A code outside the divider's counts stops the divider
          whole_cycles = 2 * (mp + 4) + ms;
          if ((^{mp, ms, mh}) === 1'bx || whole_cycles < 8 || whole_cycles > 19) begin
            $display("logic: ERROR fractional divider code %b %b %b", mp, ms, mh);
            fb_stopped = 1'b1;
          end else begin
            fb = 1'b1;
            fractional_rises = fractional_rises + 1;
            rise_phase = target;
            modulus = whole_cycles + 0.5 * (real'(mh) - real'(last_h));
            last_h = mh;
            fall_due = 1'b1;
          end
        end
      end
    end
  end

endmodule
