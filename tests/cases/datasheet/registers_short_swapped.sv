// Shortened register names at each other's addresses for the datasheet's tests.
module regs_short_swapped;
  localparam logic [2:0] AddressFractionLow = 3'd1;
  localparam logic [2:0] AddressFractionHigh = 3'd0;
endmodule
