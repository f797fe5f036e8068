`timescale 1ps / 1ps

// Framing takes sixteen bits from the last three raw words (the oldest word first), starting at
// bit framing; the word delay then lines the bit up with the other fifteen. A marker sets the
// framing to 16 to 31, and training trades the eye at most twice, never past 32, so framings 14 to
// 32 are the ones reached and the others read as the nearest of them.
module word_align #(
    parameter logic [15:0] MARKER        = 16'hd48b,
    parameter logic [15:0] SECOND_MARKER = 16'hc36b
) (
    input  logic        clock,
    input  logic        reset,
    input  logic [15:0] raw,
    input  logic [ 5:0] framing,
    input  logic [ 1:0] delay,
    output logic [15:0] framed,
    output logic [15:0] aligned,
    output logic        marker_start,
    output logic [ 3:0] first_one,
    output logic        framed_marker,
    output logic        framed_second
);

  localparam int LEAST = 14, MOST = 32;

  logic [15:0] raw_previous;
  logic [15-LEAST:0] raw_oldest;
  logic [47-LEAST:0] window;
  logic [4:0] start;
  logic [15:0] delayed[3];

  assign window = {raw, raw_previous, raw_oldest};
  assign start  = (framing < 6'(LEAST)) ? 5'd0 : (framing > 6'(MOST)) ? 5'(MOST - LEAST) : 5'(framing - 6'(LEAST));

  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      raw_previous <= '0;
      raw_oldest   <= '0;
      framed       <= '0;
      for (int k = 0; k < 3; k++) delayed[k] <= '0;
    end else begin
      raw_previous <= raw;
      raw_oldest   <= raw_previous[15:LEAST];
      framed       <= window[start+:16];
      delayed[0]   <= framed;
      delayed[1]   <= delayed[0];
      delayed[2]   <= delayed[1];
    end

  // The aligned word leaves the slice from a register, a word later, since the control block's choice of
  // one bit's word from sixteen and its comparison with every bit's word take the rest of the word clock.
  always_ff @(posedge clock or posedge reset)
    if (reset) aligned <= '0;
    else
      case (delay)
        2'd0:    aligned <= framed;
        2'd1:    aligned <= delayed[0];
        2'd2:    aligned <= delayed[1];
        default: aligned <= delayed[2];
      endcase

  // a marker frame starts with a one after a whole word of zeros
  assign marker_start  = (raw_previous == 16'h0000) && (raw != 16'h0000);
  assign framed_marker = (framed == MARKER);
  assign framed_second = (framed == SECOND_MARKER);

  function automatic logic [3:0] lowest_one(input logic [15:0] word);
    logic [3:0] index;
    index = 4'd0;
    for (int k = 15; k >= 0; k--) if (word[k]) index = 4'(k);
    return index;
  endfunction

  assign first_one = lowest_one(raw);

endmodule
