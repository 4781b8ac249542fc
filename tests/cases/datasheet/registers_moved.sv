// Register addresses for the datasheet's tests.
module regs;
  localparam logic [2:0] AddressDivide = 3'd0;
  localparam logic [2:0] AddressBand = 3'd2;
endmodule
