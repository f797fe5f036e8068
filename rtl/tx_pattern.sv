`timescale 1ps / 1ps

module tx_pattern #(
    parameter logic [15:0] MARKER        = 16'hd48b,
    parameter logic [15:0] SECOND_MARKER = 16'hc36b,
    parameter int          FRAME         = 8
) (
    input  logic        clock,
    input  logic        reset,
    input  logic        marker_request,
    output logic [15:0] word
);

  logic        marker;
  logic [ 6:0] history;
  logic [16:0] bits;
  logic [ 6:0] next;
  logic [$clog2(FRAME)-1:0] frame;

  synchroniser request_sync (
      .clock(clock),
      .reset(reset),
      .in   (marker_request),
      .out  (marker)
  );

  prbs7_word generator (
      .history(history),
      .bits   (bits),
      .next   (next)
  );

  // marker frames: the marker, zero words, the second marker half a frame later, zero words
  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      history <= 7'h7f;
      frame   <= '0;
      word    <= '0;
    end else if (marker) begin
      word  <= (frame == 0) ? MARKER : (frame == FRAME / 2) ? SECOND_MARKER : 16'h0000;
      frame <= frame + 1'b1;
    end else begin
      word    <= bits[15:0];
      history <= next;
      frame   <= '0;
    end

endmodule
