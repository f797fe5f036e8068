`timescale 1ps / 1ps

// the word clock rises with every other edge of the bit-pair clock; bits 7:0 leave first
module tx_serialiser (
    input  logic        word_clock,
    input  logic        word_reset,
    input  logic        clock,
    input  logic        reset,
    input  logic [15:0] word,
    output logic [ 7:0] data
);

  logic [15:0] held;
  logic        toggle;
  logic        seen;

  always_ff @(posedge word_clock or posedge word_reset)
    if (word_reset) begin
      held   <= '0;
      toggle <= 1'b0;
    end else begin
      held   <= word;
      toggle <= ~toggle;
    end

  // a new word shows as a changed toggle one clock after the word clock's edge
  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      data <= '0;
      seen <= 1'b0;
    end else begin
      data <= (toggle != seen) ? held[7:0] : held[15:8];
      seen <= toggle;
    end

endmodule
