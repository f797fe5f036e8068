`timescale 1ps / 1ps

// the transmit logic from reset: PRBS7, then marker frames once MARKER_AT words have passed
module transmit_bench;

  logic        reset = 1'b0;
  logic        clock = 1'b0;
  logic        word_clock = 1'b0;
  logic        marker = 1'b0;
  logic [15:0] pattern;
  logic [ 7:0] data;
  logic        word_reset, pair_reset;

  reset_sync word_reset_sync (.clock(word_clock), .reset_in(reset), .reset(word_reset));
  reset_sync pair_reset_sync (.clock(clock), .reset_in(reset), .reset(pair_reset));
  tx_pattern source (.clock(word_clock), .reset(word_reset), .marker_request(marker), .word(pattern));
  tx_serialiser serialiser (.word_clock(word_clock), .word_reset(word_reset), .clock(clock), .reset(pair_reset),
                            .word(pattern), .data(data));

  initial begin
    #1000 reset = 1'b1;
    #20000 reset = 1'b0;
  end

  initial begin
    #3000;
    forever begin
      clock      = 1'b1;
      word_clock = ~word_clock;
      #3200;
      clock = 1'b0;
      #3200;
    end
  end

  // pattern words on the word clock, serial bytes on the other, with the word clock's level
  always @(negedge word_clock) if (!word_reset) $display("word %h", pattern);
  always @(negedge clock) if (!pair_reset) $display("byte %h %0d", data, word_clock);

  initial begin
    repeat (`MARKER_AT) @(posedge word_clock);
    marker = 1'b1;
    repeat (40) @(posedge word_clock);
    $finish;
  end

endmodule
