`timescale 1ps / 1ps

// the checker on a clean PRBS7 stream, locked at word 4, with one bit flipped in word FLIP at bit BIT
module check_bench;

  logic        reset = 1'b1;
  logic        clock = 1'b0;
  logic [ 6:0] history = 7'h7f;
  logic [16:0] bits;
  logic [ 6:0] next;
  logic [15:0] word = '0;
  logic        lock = 1'b0;
  logic [ 4:0] mismatches;
  logic [ 3:0] ones_even, ones_odd, violations_even, violations_odd;
  int          count = 0;

  prbs7_word source (.history(history), .bits(bits), .next(next));
  prbs7_check check (.clock(clock), .reset(reset), .framed(word), .raw(word), .lock(lock), .shift(2'd`SHIFT),
                     .mismatches(mismatches), .ones_even(ones_even), .ones_odd(ones_odd),
                     .violations_even(violations_even), .violations_odd(violations_odd));

  always #6400 clock = ~clock;

  always @(posedge clock) begin
    count   <= count + 1;
    history <= next;
    word    <= (count == `FLIP) ? bits[15:0] ^ (16'd1 << `BIT) : bits[15:0];
    lock    <= (count == 4);
  end

  always @(negedge clock) if (!reset) $display("counts %0d %0d %0d %0d %0d %0d", count, mismatches, violations_even,
                                                violations_odd, ones_even, ones_odd);

  initial begin
    #20000 reset = 1'b0;
    #(40 * 12800) $finish;
  end

endmodule
