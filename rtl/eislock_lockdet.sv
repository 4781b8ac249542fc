// Lock and loss-of-lock detection from the reference-minus-feedback cycle difference.
`timescale 1ns / 1ps

module eislock_lockdet
  import eislock_pkg::*;
#(
  parameter int unsigned Width = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic [Width-1:0] fb_count,
  output logic             locked,
  output logic             lost
);

  // Lock needs the difference within +-1 of one base for LockCycles reference cycles. The
  // base is taken when the attempt starts and is never re-taken inside the window. A step
  // to +-2 starts a new attempt with a new base before lock and is a loss of lock after it.
  // A base taken just after the difference steps reaches +-2 after 2/e cycles of a steady
  // error e, so 0.4% misses at about 500 cycles and never asserts locked. 512 keeps the
  // cold start under 4 us, and 1024 would not fit the 5 us limit.
  localparam int unsigned LockCycles = 512;

  logic [Width-1:0] ref_count;
  logic [Width-1:0] difference;
  logic [Width-1:0] base;
  logic [Width-1:0] deviation;
  logic [9:0]       cycles;
  logic             steady;

  assign difference = ref_count - fb_count;
  assign deviation  = difference - base;
  assign steady     = deviation == '0 || deviation == Width'(1) || deviation == '1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_count <= '0;
      base      <= '0;
      cycles    <= '0;
      locked    <= 1'b0;
      lost      <= 1'b0;
    end else begin
      ref_count <= ref_count + 1'b1;
      lost      <= 1'b0;
      if (!enable) begin
        base   <= difference;
        cycles <= '0;
        locked <= 1'b0;
      end else if (!steady) begin
        base   <= difference;
        cycles <= '0;
        lost   <= locked;
        locked <= 1'b0;
      end else if (!locked) begin
        if (cycles == 10'(LockCycles - 1)) begin
          locked <= 1'b1;
        end else begin
          cycles <= cycles + 1'b1;
        end
      end
    end
  end

endmodule
