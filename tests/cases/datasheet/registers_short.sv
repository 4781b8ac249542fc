// Shortened register names for the datasheet's tests.
module regs_short;
  localparam logic [2:0] AddressFractionLow = 3'd0;
  localparam logic [2:0] AddressFractionHigh = 3'd1;
endmodule
