// Band search by four binary steps and a count of the neighbouring band.
`timescale 1ns / 1ps

module eislock_band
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
  output logic [3:0]       band,
  output logic             done
);

  // Band 0 is the fastest. A trial bit stays set while the band counts more than the
  // target, so after four steps the target lies between the last trial and its neighbour.
  localparam logic [Width-1:0] Target = Width'(BandWindow);

  typedef enum logic [1:0] {
    Idle,
    Search,
    Neighbour
  } phase_t;

  phase_t           phase;
  logic [3:0]       code;
  logic [3:0]       step_bit;
  logic [3:0]       trial;
  logic [3:0]       last_trial;
  logic [Width-1:0] last_distance;
  logic [Width-1:0] distance;
  logic             too_fast;

  assign too_fast = count > Target;
  assign distance = too_fast ? count - Target : Target - count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= Idle;
      code          <= '0;
      step_bit      <= '0;
      trial         <= '0;
      last_trial    <= '0;
      last_distance <= '0;
      band          <= '0;
      count_start   <= 1'b0;
      done          <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      if (clear) begin
        phase <= Idle;
      end else begin
        case (phase)
          Idle: begin
            if (start) begin
              phase       <= Search;
              code        <= '0;
              step_bit    <= 4'b1000;
              trial       <= 4'b1000;
              band        <= 4'b1000;
              count_start <= 1'b1;
            end
          end

          // BINARY STEPS
          Search: begin
            if (count_done) begin
              last_trial    <= trial;
              last_distance <= distance;
              if (step_bit == 4'b0001) begin
                phase       <= Neighbour;
                count_start <= 1'b1;
                if (!too_fast) begin
                  trial <= trial - 1'b1;
                  band  <= trial - 1'b1;
                end else if (trial == 4'd15) begin
                  trial <= 4'd14;
                  band  <= 4'd14;
                end else begin
                  trial <= trial + 1'b1;
                  band  <= trial + 1'b1;
                end
              end else begin
                code        <= too_fast ? trial : code;
                step_bit    <= step_bit >> 1;
                trial       <= (too_fast ? trial : code) | (step_bit >> 1);
                band        <= (too_fast ? trial : code) | (step_bit >> 1);
                count_start <= 1'b1;
              end
            end
          end

          // NEIGHBOURING BAND
          Neighbour: begin
            if (count_done) begin
              phase <= Idle;
              done  <= 1'b1;
              band  <= distance < last_distance ? trial : last_trial;
            end
          end

          default: phase <= Idle;
        endcase
      end
    end
  end

endmodule
