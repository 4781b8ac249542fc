// Start-up sequencer from bias enable through band search, trim and loop close to lock.
`timescale 1ns / 1ps

module eislock_seq
  import eislock_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       setting_ready,
  input  logic       band_override,
  input  logic       band_done,
  input  logic       trim_counted,
  input  logic       trim_reachable,
  input  logic       trim_done,
  input  logic [1:0] trim_level,
  input  logic       lock_seen,
  input  logic       lock_lost,
  output logic       clear,
  output logic       band_start,
  output logic       trim_start,
  output logic       long_window,
  output logic       lock_enable,
  output logic       en,
  output logic       hold,
  output logic       preset,
  output logic [1:0] vpreset_sel,
  output logic       locked,
  output logic       cal_fail
);

  localparam logic [1:0] LevelMiddle = 2'd1;
  localparam int unsigned LockTimeout = 1024;
  localparam int unsigned LoadTimeout = 256;

  typedef enum logic [2:0] {
    Bias,
    Load,
    Search,
    Trim,
    Centre,
    Track,
    Locked,
    Fail
  } state_t;

  state_t     state;
  logic [9:0] cycles;
  logic       trimmed;

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= Bias;
      cycles     <= '0;
      trimmed    <= 1'b0;
      clear      <= 1'b0;
      band_start <= 1'b0;
      trim_start <= 1'b0;
    end else begin
      clear      <= 1'b0;
      band_start <= 1'b0;
      trim_start <= 1'b0;
      if (restart && state != Bias) begin
        state      <= Load;
        clear      <= 1'b1;
        cycles     <= '0;
      end else begin
        case (state)
          Bias: begin
            if (cycles == 10'(BiasCycles - 1)) begin
              if (setting_ready) begin
                state <= Search;
              end else begin
                state <= Load;
              end
              cycles <= '0;
            end else begin
              cycles <= cycles + 1'b1;
            end
          end

          // A written setting reaches the divider through the modulator in the fb domain,
          // so the counts wait for it. Without fb the setting never arrives, and after the
          // time-out the counts find no feedback and the calibration fails.
          Load: begin
            if (setting_ready || cycles == 10'(LoadTimeout - 1)) begin
              state  <= Search;
              cycles <= '0;
            end else begin
              cycles <= cycles + 1'b1;
            end
          end

          // BAND AND TRIM
          // The search and trim start one cycle after the state is entered, so a
          // restart can clear them first.
          Search: begin
            if (cycles == '0) begin
              cycles <= 10'd1;
              if (band_override) begin
                state      <= Trim;
                trim_start <= 1'b1;
              end else begin
                band_start <= 1'b1;
              end
            end else if (band_done) begin
              state      <= Trim;
              trim_start <= 1'b1;
            end
          end
          Trim: begin
            if (trim_counted) begin
              cycles  <= '0;
              trimmed <= trim_done;
              if (trim_reachable) begin
                state <= Centre;
              end else begin
                state <= Fail;
              end
            end
          end

          // CLOSE
          Centre: begin
            if (trim_done) begin
              trimmed <= 1'b1;
            end
            if (cycles != 10'(SettleCycles - 1)) begin
              cycles <= cycles + 1'b1;
            end else if (trimmed) begin
              state  <= Track;
              cycles <= '0;
            end
          end
          Track: begin
            cycles <= cycles + 1'b1;
            if (lock_seen) begin
              state <= Locked;
            end else if (cycles == 10'(LockTimeout - 1)) begin
              state <= Fail;
            end
          end
          Locked: begin
            if (lock_lost || !lock_seen) begin
              state  <= Search;
              cycles <= '0;
            end
          end
          Fail: ;
          default: state <= Fail;
        endcase
      end
    end
  end

  // OUTPUTS
  // The detector is held whenever the control voltage is preset, so the pump never
  // drives against the preset switch.
  logic closed;
  logic hold_late;

  assign closed      = state == Track || state == Locked;
  assign long_window = state == Trim;
  assign lock_enable = closed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en          <= 1'b0;
      preset      <= 1'b1;
      vpreset_sel <= LevelMiddle;
      locked      <= 1'b0;
      cal_fail    <= 1'b0;
    end else begin
      en          <= 1'b1;
      preset      <= !closed;
      vpreset_sel <= state == Trim ? trim_level : LevelMiddle;
      locked      <= state == Locked && lock_seen && !lock_lost && !restart;
      cal_fail    <= state == Fail && !restart;
    end
  end

  // Hold rises with preset but drops on the falling reference edge after it, half a period
  // before the next rising edge. The detector's first comparison then lies within about
  // half a period either way. Dropped just after a rising edge, a feedback edge could lead
  // by nearly a period, and a start 7% fast slipped a cycle.
  // hold_late has no reset. preset is high from reset through the bias cycles, so hold is
  // high whatever hold_late holds, and the flop maps to a falling-edge cell with no clock
  // inverter in the half-period path to the hold port.
  always_ff @(negedge clk) begin
    hold_late <= preset;
  end

  assign hold = preset || hold_late;

endmodule
