// Control logic of the behavioural loop, with one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module eislock_model_ctrl #(
  parameter logic [1:0] Divide = 2'd3
) (
  input  logic [2:0]  in,
  output logic [18:0] out
);

  logic       rst_n;
  logic       clk;
  logic       fb;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic       en;
  logic       hold;
  logic       preset;
  logic       bypass;
  logic [1:0] vpreset_sel;
  logic [3:0] band;
  logic [4:0] trim;
  logic [1:0] nsel;
  logic       locked;
  logic       cal_fail;
  logic [2:0] cycle;

  assign {rst_n, clk, fb} = in;
  assign out = {en, hold, preset, bypass, vpreset_sel, band, trim, nsel, locked, cal_fail};

  // DIVIDE WRITE
  // DIVIDE is 3 after reset, so any other N is written once, four reference cycles after
  // reset is released, when the logic has left its own reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle  <= '0;
      reg_we <= 1'b0;
    end else begin
      if (cycle != 3'd7) cycle <= cycle + 3'd1;
      reg_we <= (Divide != 2'd3) && (cycle == 3'd4);
    end
  end

  eislock_ctrl control (
    .clk        (clk),
    .rst_n      (rst_n),
    .fb         (fb),
    .reg_we     (reg_we),
    .reg_addr   (3'd0),
    .reg_wdata  ({6'd0, Divide}),
    .reg_rdata  (reg_rdata),
    .en         (en),
    .hold       (hold),
    .preset     (preset),
    .bypass     (bypass),
    .vpreset_sel(vpreset_sel),
    .band       (band),
    .trim       (trim),
    .nsel       (nsel),
    .locked     (locked),
    .cal_fail   (cal_fail)
  );

endmodule
