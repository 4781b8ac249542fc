// Top of the control logic with its register block.
`timescale 1ns / 1ps

module eislock_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic       hold,
  output logic       preset,
  output logic       bypass,
  output logic [1:0] vpreset_sel,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic [1:0] nsel,
  output logic       fractional,
  output logic [2:0] mp,
  output logic       ms,
  output logic       mh,
  output logic       locked,
  output logic       cal_fail
);

  localparam int unsigned Width = 12;

  localparam logic [2:0] AddressDivide = 3'd0;
  localparam logic [2:0] AddressBand = 3'd1;
  localparam logic [2:0] AddressTrim = 3'd2;
  localparam logic [2:0] AddressControl = 3'd3;
  localparam logic [2:0] AddressStatus = 3'd4;
  localparam logic [2:0] AddressFractionLow = 3'd5;
  localparam logic [2:0] AddressFractionHigh = 3'd6;
  localparam logic [2:0] AddressMode = 3'd7;

  // RESET
  // Asserted at once, released on the second reference edge.
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // REGISTERS
  // Writes are dropped until reset_n rises. ready is reset_n itself, so a write presented
  // in the cycle where STATUS reads ready is taken at the next edge.
  logic       ready;
  logic       band_override;
  logic [3:0] band_register;
  logic       trim_override;
  logic [4:0] trim_register;
  logic [7:0] fraction_low;
  logic [7:0] fraction_high;
  logic [1:0] spread;
  logic [3:0] whole;
  logic       restart;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      nsel          <= 2'd3;
      band_override <= 1'b0;
      band_register <= '0;
      trim_override <= 1'b0;
      trim_register <= '0;
      bypass        <= 1'b0;
      fraction_low  <= '0;
      fraction_high <= '0;
      fractional    <= 1'b0;
      spread        <= '0;
      whole         <= '0;
      restart       <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          AddressDivide: begin
            nsel    <= reg_wdata[1:0];
            restart <= 1'b1;
          end
          AddressBand: {band_override, band_register} <= reg_wdata[4:0];
          AddressTrim: {trim_override, trim_register} <= reg_wdata[5:0];
          AddressControl: bypass <= reg_wdata[0];
          AddressFractionLow: begin
            fraction_low <= reg_wdata;
            restart      <= 1'b1;
          end
          AddressFractionHigh: begin
            fraction_high <= reg_wdata;
            restart       <= 1'b1;
          end
          AddressMode: begin
            {whole, spread, fractional} <= {reg_wdata[7:4], reg_wdata[2:0]};
            restart                     <= 1'b1;
          end
          default: ;
        endcase
      end
    end
  end

  assign ready = reset_n;

  always_comb begin
    case (reg_addr)
      AddressDivide: reg_rdata = {6'd0, nsel};
      AddressBand: reg_rdata = {3'd0, band_override, band_register};
      AddressTrim: reg_rdata = {2'd0, trim_override, trim_register};
      AddressControl: reg_rdata = {7'd0, bypass};
      AddressStatus: reg_rdata = {5'd0, ready, cal_fail, locked};
      AddressFractionLow: reg_rdata = fraction_low;
      AddressFractionHigh: reg_rdata = fraction_high;
      AddressMode: reg_rdata = {whole, 1'b0, spread, fractional};
      default: reg_rdata = '0;
    endcase
  end

  // CALIBRATION
  logic             clear;
  logic             band_start;
  logic             trim_start;
  logic             long_window;
  logic             lock_enable;
  logic             band_count_start;
  logic             trim_count_start;
  logic             count_done;
  logic [Width-1:0] count;
  logic [Width-1:0] fb_count;
  logic [3:0]       band_search;
  logic             band_done;
  logic [1:0]       trim_level;
  logic             trim_counted;
  logic             trim_reachable;
  logic [4:0]       trim_code;
  logic             trim_done;
  logic             lock_seen;
  logic             lock_lost;
  logic             setting_ready;

  eislock_count #(
    .Width(Width)
  ) counter (
    .clk        (clk),
    .rst_n      (reset_n),
    .fb         (fb),
    .clear      (clear),
    .start      (band_count_start || trim_count_start),
    .long_window(long_window),
    .fb_count   (fb_count),
    .count      (count),
    .done       (count_done)
  );

  eislock_band #(
    .Width(Width)
  ) search (
    .clk        (clk),
    .rst_n      (reset_n),
    .clear      (clear),
    .start      (band_start),
    .count_done (count_done),
    .count      (count),
    .count_start(band_count_start),
    .band       (band_search),
    .done       (band_done)
  );

  eislock_trim #(
    .Width(Width)
  ) pump_trim (
    .clk        (clk),
    .rst_n      (reset_n),
    .clear      (clear),
    .start      (trim_start),
    .count_done (count_done),
    .count      (count),
    .count_start(trim_count_start),
    .level      (trim_level),
    .counted    (trim_counted),
    .reachable  (trim_reachable),
    .code       (trim_code),
    .done       (trim_done)
  );

  eislock_lockdet #(
    .Width(Width)
  ) detector (
    .clk     (clk),
    .rst_n   (reset_n),
    .enable  (lock_enable),
    .fb_count(fb_count),
    .locked  (lock_seen),
    .lost    (lock_lost)
  );

  eislock_seq sequencer (
    .clk           (clk),
    .rst_n         (reset_n),
    .restart       (restart),
    .setting_ready (setting_ready),
    .band_override (band_override),
    .band_done     (band_done),
    .trim_counted  (trim_counted),
    .trim_reachable(trim_reachable),
    .trim_done     (trim_done),
    .trim_level    (trim_level),
    .lock_seen     (lock_seen),
    .lock_lost     (lock_lost),
    .clear         (clear),
    .band_start    (band_start),
    .trim_start    (trim_start),
    .long_window   (long_window),
    .lock_enable   (lock_enable),
    .en            (en),
    .hold          (hold),
    .preset        (preset),
    .vpreset_sel   (vpreset_sel),
    .locked        (locked),
    .cal_fail      (cal_fail)
  );

  // MODULATOR
  // In fractional mode the modulator runs through calibration too, with the spread off, so
  // the band and trim counts see fb at its mean rate fvco / (I + F). A write opens the loop
  // at once, and the search starts once setting_ready shows the new code on the divider's
  // pins. The spread generator is not built yet, so its offset is zero.
  eislock_mod modulator (
    .clk       (clk),
    .rst_n     (reset_n),
    .fb        (fb),
    .update    (restart),
    .fractional(fractional),
    .whole     (whole),
    .fraction  ({fraction_high, fraction_low}),
    .nsel      (nsel),
    .offset    ('0),
    .ready     (setting_ready),
    .mp        (mp),
    .ms        (ms),
    .mh        (mh)
  );

  // OUTPUT CODES
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      band <= '0;
      trim <= '0;
    end else begin
      band <= band_override ? band_register : band_search;
      trim <= trim_override ? trim_register : trim_code;
    end
  end

endmodule
