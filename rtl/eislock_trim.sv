// Pump trim from the feedback counts at the low and high preset levels.
`timescale 1ns / 1ps

module eislock_trim
  import eislock_pkg::*;
#(
  parameter int unsigned Width = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,
  input  logic             start,
  input  logic             count_done,
  input  logic [Width-1:0] count,
  output logic             count_start,
  output logic [1:0]       level,
  output logic             counted,
  output logic             reachable,
  output logic [4:0]       code,
  output logic             done
);

  localparam logic [1:0] LevelLow = 2'd0;
  localparam logic [1:0] LevelMiddle = 2'd1;
  localparam logic [1:0] LevelHigh = 2'd2;
  localparam logic [Width-1:0] Target = Width'(TrimWindow);

  // DIVIDER
  // round(K / dC) is floor((2K + dC) / 2dC), found one quotient bit a cycle.
  localparam int unsigned DivideWidth = $clog2(2 * TrimConstant + 2 ** Width);
  localparam logic [DivideWidth-1:0] TwiceConstant = DivideWidth'(2 * TrimConstant);

  typedef enum logic [2:0] {
    Idle,
    Low,
    High,
    Divide,
    Finish
  } phase_t;

  phase_t                 phase;
  logic [Width-1:0]       count_low;
  logic [Width-1:0]       count_high;
  logic [Width-1:0]       difference;
  logic [DivideWidth-1:0] numerator;
  logic [DivideWidth-1:0] remainder;
  logic [DivideWidth-1:0] quotient;
  logic [DivideWidth:0]   trial_remainder;
  logic [DivideWidth:0]   divisor;
  logic [4:0]             quotient_bit;

  assign difference      = count_high - count_low;
  assign divisor         = (DivideWidth + 1)'({difference, 1'b0});
  assign trial_remainder = {remainder, numerator[DivideWidth-1]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= Idle;
      count_low    <= '0;
      count_high   <= '0;
      numerator    <= '0;
      remainder    <= '0;
      quotient     <= '0;
      quotient_bit <= '0;
      count_start  <= 1'b0;
      level        <= LevelMiddle;
      counted      <= 1'b0;
      reachable    <= 1'b0;
      code         <= '0;
      done         <= 1'b0;
    end else begin
      count_start <= 1'b0;
      counted     <= 1'b0;
      done        <= 1'b0;
      if (clear) begin
        phase <= Idle;
        level <= LevelMiddle;
      end else begin
        case (phase)
          Idle: begin
            if (start) begin
              phase       <= Low;
              level       <= LevelLow;
              reachable   <= 1'b0;
              count_start <= 1'b1;
            end
          end

          // TWO COUNTS
          Low: begin
            if (count_done) begin
              phase       <= High;
              count_low   <= count;
              level       <= LevelHigh;
              count_start <= 1'b1;
            end
          end
          High: begin
            if (count_done) begin
              count_high <= count;
              level      <= LevelMiddle;
              counted    <= 1'b1;
              reachable  <= count_low <= Target && count >= Target && count > count_low;
              if (count_low <= Target && count >= Target && count > count_low) begin
                phase        <= Divide;
                numerator    <= TwiceConstant + DivideWidth'(count - count_low);
                remainder    <= '0;
                quotient     <= '0;
                quotient_bit <= 5'(DivideWidth);
              end else begin
                phase <= Idle;
                done  <= 1'b1;
              end
            end
          end

          // CODE
          Divide: begin
            numerator    <= numerator << 1;
            quotient_bit <= quotient_bit - 1'b1;
            if (trial_remainder >= divisor) begin
              remainder <= DivideWidth'(trial_remainder - divisor);
              quotient  <= {quotient[DivideWidth-2:0], 1'b1};
            end else begin
              remainder <= trial_remainder[DivideWidth-1:0];
              quotient  <= {quotient[DivideWidth-2:0], 1'b0};
            end
            if (quotient_bit == 5'd1) begin
              phase <= Finish;
            end
          end
          Finish: begin
            phase <= Idle;
            done  <= 1'b1;
            if (quotient <= DivideWidth'(16)) begin
              code <= '0;
            end else if (quotient >= DivideWidth'(47)) begin
              code <= 5'd31;
            end else begin
              code <= 5'(quotient - DivideWidth'(16));
            end
          end

          default: phase <= Idle;
        endcase
      end
    end
  end

endmodule
