// Feedback edge counter with a Gray-coded crossing into the reference domain.
`timescale 1ns / 1ps

module eislock_count
  import eislock_pkg::*;
#(
  parameter int unsigned Width = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             fb,
  input  logic             clear,
  input  logic             start,
  input  logic             long_window,
  output logic [Width-1:0] fb_count,
  output logic [Width-1:0] count,
  output logic             done
);

  // FEEDBACK DOMAIN
  // The reset is released through two fb flops so the counter leaves reset on one edge.
  logic             fb_reset_meta;
  logic             fb_reset_n;
  logic [Width-1:0] fb_binary;
  logic [Width-1:0] fb_next;
  logic [Width-1:0] fb_gray;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_reset_meta <= 1'b0;
      fb_reset_n    <= 1'b0;
    end else begin
      fb_reset_meta <= 1'b1;
      fb_reset_n    <= fb_reset_meta;
    end
  end

  // The counter runs in groups of four bits. A flag is registered on the edge where all
  // bits below a group become ones, and the group steps on the next edge. No carry
  // crosses a group within one fb cycle, so the counter keeps up with fb at the ring's
  // ceiling.
  localparam int unsigned Groups = (Width + 3) / 4;

  logic [Groups-1:0] fb_step;

  assign fb_step[0] = 1'b1;
  for (genvar group = 1; group < Groups; group++) begin : step
    localparam logic [4*group-1:0] BeforeStep = ~(4*group)'(1);
    logic flag;

    always_ff @(posedge fb or negedge fb_reset_n) begin
      if (!fb_reset_n) begin
        flag <= 1'b0;
      end else begin
        flag <= fb_binary[4*group-1:0] == BeforeStep;
      end
    end

    assign fb_step[group] = flag;
  end

  for (genvar group = 0; group < Groups; group++) begin : increment
    localparam int unsigned Low = 4 * group;
    localparam int unsigned High = Low + 3 < Width ? Low + 3 : Width - 1;
    assign fb_next[High:Low] = fb_binary[High:Low] + fb_step[group];
  end

  // fb_gray follows fb_binary one edge late, which no count difference sees.
  always_ff @(posedge fb or negedge fb_reset_n) begin
    if (!fb_reset_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_next;
      fb_gray   <= fb_binary ^ (fb_binary >> 1);
    end
  end

  // CROSSING
  // Only one bit of fb_gray changes an fb edge, so a sample caught during a change
  // reads either the old or the new count.
  logic [Width-1:0] gray_meta;
  logic [Width-1:0] gray_sync;
  logic [Width-1:0] binary_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end
  end

  for (genvar bit_index = 0; bit_index < Width; bit_index++) begin : gray_to_binary
    assign binary_sync[bit_index] = ^gray_sync[Width-1:bit_index];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fb_count <= '0;
    end else begin
      fb_count <= binary_sync;
    end
  end

  // WINDOW
  // A request first waits SettleCycles for the preset level, then counts fb edges
  // over BandWindow or TrimWindow reference cycles.
  typedef enum logic [1:0] {
    Idle,
    Settle,
    Count
  } phase_t;

  phase_t           phase;
  logic [8:0]       cycles;
  logic [Width-1:0] first;
  logic [8:0]       window_last;

  assign window_last = long_window ? 9'(TrimWindow - 1) : 9'(BandWindow - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= Idle;
      cycles <= '0;
      first  <= '0;
      count  <= '0;
      done   <= 1'b0;
    end else begin
      done <= 1'b0;
      if (clear) begin
        phase  <= Idle;
        cycles <= '0;
      end else begin
        case (phase)
          Idle: begin
            if (start) begin
              phase  <= Settle;
              cycles <= '0;
            end
          end
          Settle: begin
            if (cycles == 9'(SettleCycles - 1)) begin
              phase  <= Count;
              cycles <= '0;
              first  <= fb_count;
            end else begin
              cycles <= cycles + 1'b1;
            end
          end
          Count: begin
            if (cycles == window_last) begin
              phase <= Idle;
              count <= fb_count - first;
              done  <= 1'b1;
            end else begin
              cycles <= cycles + 1'b1;
            end
          end
          default: phase <= Idle;
        endcase
      end
    end
  end

endmodule
