// MASH 1-1 modulator in half oscillator cycles that drives the fractional divider's code.
`timescale 1ns / 1ps

module eislock_mod (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               fb,
  input  logic               update,
  input  logic               fractional,
  input  logic [3:0]         whole,
  input  logic [15:0]        fraction,
  input  logic [1:0]         nsel,
  input  logic signed [19:0] offset,
  output logic               ready,
  output logic [2:0]         mp,
  output logic               ms,
  output logic               mh
);

  // The value is 2 (I + F) in half oscillator cycles, 6 whole and 18 fraction bits. F
  // fills fraction bits 17 to 3, and the spread's offset reaches down to bit 0.
  localparam int unsigned FractionBits = 18;
  localparam int unsigned WholeBits = 6;
  localparam int unsigned ValueBits = WholeBits + FractionBits;
  localparam logic [ValueBits-1:0] Ceiling = ValueBits'(32) << FractionBits;
  localparam logic [2:0] ResetCode = 3'd4;  // P = 8, N = 16, DIVIDE's reset value
  localparam logic [22:0] Seed = 23'h2d1b5f;

  // CLOCK DOMAIN
  // The host's settings go to the fb domain as one bundle. The shadow changes only while
  // no transfer is open, in the same clk edge that toggles request. The fb side takes the
  // shadow on the second fb edge after it has seen request through two flops, so the
  // shadow has been still for at least one fb period, and it stays still until the
  // acknowledge has come back through two clk flops. No bit of the bundle is caught in a
  // change, and no path between the domains needs timing. The acknowledge returns once
  // the new code is on the pins, and ready tells the sequencer so.
  logic                 shadow_fractional;
  logic [ValueBits-1:0] shadow_centre;
  logic [2:0]           shadow_code;
  logic [ValueBits-1:0] centre_next;
  logic                 request;
  logic                 pending;
  logic                 acknowledge;
  logic                 acknowledge_meta;
  logic                 acknowledge_sync;
  logic                 busy;

  // I of 16 and above reads as 16.0, the top of the range.
  assign centre_next = whole >= 4'd6 ? Ceiling
                     : {WholeBits'(20) + {1'b0, whole, fraction[15]}, fraction[14:0], 3'b000};

  assign busy  = request != acknowledge_sync;
  assign ready = !busy && !pending;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shadow_fractional <= 1'b0;
      shadow_centre     <= ValueBits'(20) << FractionBits;
      shadow_code       <= ResetCode;
      request           <= 1'b0;
      pending           <= 1'b0;
      acknowledge_meta  <= 1'b0;
      acknowledge_sync  <= 1'b0;
    end else begin
      acknowledge_meta <= acknowledge;
      acknowledge_sync <= acknowledge_meta;
      if (!busy && (update || pending)) begin
        shadow_fractional <= fractional;
        shadow_centre     <= centre_next;
        shadow_code       <= 3'd1 + 3'(nsel);
        request           <= !request;
        pending           <= 1'b0;
      end else if (update) begin
        pending <= 1'b1;
      end
    end
  end

  // FEEDBACK DOMAIN RESET
  logic fb_reset_meta;
  logic fb_reset_n;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_reset_meta <= 1'b0;
      fb_reset_n    <= 1'b0;
    end else begin
      fb_reset_meta <= 1'b1;
      fb_reset_n    <= fb_reset_meta;
    end
  end

  // LOAD
  // valid shifts in a one on every fb edge after a load, so valid[m] rises m + 2 edges
  // after it.
  localparam int unsigned Lag = 10;  // fb edges from the value to the code it sets

  logic         request_meta;
  logic         request_sync;
  logic         request_seen;
  logic         load;
  logic         active;
  logic [2:0]   integer_code;
  logic [Lag:0] valid;

  assign load = request_sync != request_seen;

  always_ff @(posedge fb or negedge fb_reset_n) begin
    if (!fb_reset_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      request_seen <= 1'b0;
      acknowledge  <= 1'b0;
      active       <= 1'b0;
      integer_code <= ResetCode;
      valid        <= '0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      request_seen <= request_sync;
      if (valid[Lag]) begin
        acknowledge <= request_seen;
      end
      if (load) begin
        active       <= shadow_fractional;
        integer_code <= shadow_code;
        valid        <= '0;
      end else begin
        valid <= {valid[Lag-1:0], 1'b1};
      end
    end
  end

  // SEGMENTS
  // The ASAP7 slow library ripples a carry at about 63 ps a bit, so no fb path may hold
  // more than three bits of carry at 450 ps. Every adder is cut into segments of three bits
  // with the carry between them registered. Segment j works j edges behind segment 0, in
  // the value and in both accumulators alike, so each carry meets the bits of its own
  // cycle. Segments 0 to 5 hold the fraction, 6 and 7 the whole half cycles.
  //
  // Each segment sits in a lane of four bits whose top bit takes the segment's carry, so
  // one wide add does all segments and no carry crosses a lane. The lane's carry moves up
  // one bit into the next lane's lowest bit on the next edge.
  localparam int unsigned Segments = ValueBits / 3;
  localparam int unsigned FractionSegments = FractionBits / 3;
  localparam int unsigned LaneBits = 4 * Segments;
  localparam int unsigned FractionLaneBits = 4 * FractionSegments;
  localparam logic [LaneBits-1:0] CarryMask = {Segments{4'b1000}};
  localparam logic [LaneBits-1:0] DataMask = {Segments{4'b0111}};

  function automatic logic [LaneBits-1:0] lanes(input logic [ValueBits-1:0] x);
    return {1'b0, x[23:21], 1'b0, x[20:18], 1'b0, x[17:15], 1'b0, x[14:12],
            1'b0, x[11:9], 1'b0, x[8:6], 1'b0, x[5:3], 1'b0, x[2:0]};
  endfunction

  function automatic logic [FractionLaneBits-1:0] lane_mask(input logic [FractionSegments-1:0] keep);
    return {{4{keep[5]}}, {4{keep[4]}}, {4{keep[3]}}, {4{keep[2]}}, {4{keep[1]}}, {4{keep[0]}}};
  endfunction

  logic [ValueBits-1:0]          centre;
  logic [23:0]                   offset0;
  logic [23:3]                   offset1;
  logic [23:6]                   offset2;
  logic [23:9]                   offset3;
  logic [23:12]                  offset4;
  logic [23:15]                  offset5;
  logic [23:18]                  offset6;
  logic [23:21]                  offset7;
  logic [ValueBits-1:0]          offset_skewed;
  logic [LaneBits-1:0]           centre_lanes;
  logic [LaneBits-1:0]           offset_lanes;
  logic [FractionLaneBits-1:0]   first_keep;
  logic [FractionLaneBits-1:0]   second_keep;
  logic [LaneBits-1:0]           value;
  logic [FractionLaneBits-1:0]   first;
  logic [FractionLaneBits-1:0]   second;
  logic [22:0]                   lfsr;

  // The offset's segment j is delayed j + 1 edges to meet its carry.
  assign offset_skewed = {offset7[23:21], offset6[20:18], offset5[17:15], offset4[14:12],
                          offset3[11:9], offset2[8:6], offset1[5:3], offset0[2:0]};
  assign centre_lanes  = lanes(centre);
  assign offset_lanes  = lanes(offset_skewed);
  assign first_keep    = lane_mask(valid[FractionSegments-1:0]);
  assign second_keep   = lane_mask(valid[FractionSegments:1]);

  always_ff @(posedge fb) begin
    // A load takes the new centre, reseeds the LFSR and clears the value and the offset's
    // delay, which also clears unknowns in simulation.
    if (load) begin
      centre <= shadow_centre;
      lfsr   <= Seed;
      {offset0, offset1, offset2, offset3, offset4, offset5, offset6, offset7} <= '0;
      value  <= '0;
    end else begin
      lfsr    <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};  // x^23 + x^18 + 1
      offset0 <= ValueBits'(offset);
      offset1 <= offset0[23:3];
      offset2 <= offset1[23:6];
      offset3 <= offset2[23:9];
      offset4 <= offset3[23:12];
      offset5 <= offset4[23:15];
      offset6 <= offset5[23:18];
      offset7 <= offset6[23:21];
      value   <= centre_lanes + offset_lanes + ((value & CarryMask) << 1);  // centre + offset
    end

    // ACCUMULATORS
    // The random bit each cycle enters as the first segment's carry. It breaks up the short
    // patterns of simple fractions, and its mean adds 2^-20 of a cycle, a sixteenth of F's
    // LSB. A segment is held at zero until valid data reaches it.
    first  <= first_keep
            & ((first & DataMask[FractionLaneBits-1:0]) + (value[FractionLaneBits-1:0] & DataMask[FractionLaneBits-1:0])
               + ((first & CarryMask[FractionLaneBits-1:0]) << 1) + FractionLaneBits'(lfsr[22]));
    second <= second_keep
            & ((second & DataMask[FractionLaneBits-1:0]) + (first & DataMask[FractionLaneBits-1:0])
               + ((second & CarryMask[FractionLaneBits-1:0]) << 1));
  end

  // OUTPUT ALIGNMENT
  // After an edge the value's segment j holds the cycle j edges back, the first
  // accumulator's j + 1 and the second's j + 2. The carries and the whole part are brought
  // together 8 edges back, where y = whole + c1 + c2 - c2 before lies from whole - 1 to
  // whole + 2, so t = y + h before from whole - 1 to whole + 3. The five values of t are
  // summed ahead, and part = c1 + c2 + (1 - c2 before) picks two of them.
  logic [2:0]           whole_low;
  logic [WholeBits-1:0] whole_aligned;
  logic [WholeBits-1:0] sums[5];
  logic                 carry1_late;
  logic                 carry2_before;
  logic [1:0]           part;

  assign whole_aligned = {value[30:28], whole_low};

  always_ff @(posedge fb) begin
    whole_low     <= value[26:24];
    carry1_late   <= first[FractionLaneBits-1];
    carry2_before <= second[FractionLaneBits-1];
    part          <= 2'(carry1_late) + 2'(second[FractionLaneBits-1]) + 2'(!carry2_before);
    sums[0]       <= whole_aligned - WholeBits'(1);
    sums[1]       <= whole_aligned;
    sums[2]       <= whole_aligned + WholeBits'(1);
    sums[3]       <= whole_aligned + WholeBits'(2);
    sums[4]       <= whole_aligned + WholeBits'(3);
  end

  // DIVIDER CODE
  // N = t >> 1, h = t & 1 and N = 2 P + S, so for P of 4 to 9 the code {P - 4, S, h} is
  // {t[5], t[3:2], t[1], t[0]}. The codes for h before of 0 and 1 are ready a cycle ahead,
  // and the output flop picks one by its own h. In integer mode the code is DIVIDE's N
  // with h = 0.
  logic [4:0] code_low;
  logic [4:0] code_high;
  logic [2:0] part_low;
  logic [2:0] part_high;

  assign part_low  = {1'b0, part};
  assign part_high = part_low + 3'd1;

  always_ff @(posedge fb) begin
    code_low  <= {sums[part_low][5], sums[part_low][3:0]};
    code_high <= {sums[part_high][5], sums[part_high][3:0]};
  end

  always_ff @(posedge fb or negedge fb_reset_n) begin
    if (!fb_reset_n) begin
      {mp, ms, mh} <= {ResetCode, 2'b00};
    end else if (!active) begin
      {mp, ms, mh} <= {integer_code, 2'b00};
    end else if (valid[Lag]) begin
      {mp, ms, mh} <= mh ? code_high : code_low;
    end
  end

endmodule
