`timescale 1ps / 1ps

// Four-word mesochronous buffer. Reading starts once the write pointer is seen at two, so the
// pointers run two apart, and a move of the write clock by less than a word never slips. An
// advance skips one word, which takes the read a word closer to the write.
module word_buffer (
    input  logic        write_clock,
    input  logic        write_reset,
    input  logic        write,
    input  logic [15:0] write_word,
    input  logic        read_clock,
    input  logic        read_reset,
    input  logic        restart,
    input  logic        advance,
    output logic [15:0] read_word
);

  logic [15:0] memory[4];
  logic [ 1:0] write_pointer;
  logic [ 1:0] write_gray;
  logic        write_restart;
  logic [ 1:0] seen_gray;
  logic [ 1:0] seen_pointer;
  logic [ 1:0] read_pointer;
  logic        running;

  synchroniser restart_sync (
      .clock(write_clock),
      .reset(write_reset),
      .in   (restart),
      .out  (write_restart)
  );

  always_ff @(posedge write_clock or posedge write_reset)
    if (write_reset) begin
      write_pointer <= '0;
      write_gray    <= '0;
      for (int k = 0; k < 4; k++) memory[k] <= '0;
    end else if (write_restart) begin
      write_pointer <= '0;
      write_gray    <= '0;
    end else if (write) begin
      memory[write_pointer] <= write_word;
      write_pointer         <= write_pointer + 1'b1;
      write_gray            <= (write_pointer + 1'b1) ^ ((write_pointer + 1'b1) >> 1);
    end

  synchroniser #(
      .WIDTH(2)
  ) pointer_sync (
      .clock(read_clock),
      .reset(read_reset),
      .in   (write_gray),
      .out  (seen_gray)
  );

  assign seen_pointer = {seen_gray[1], seen_gray[1] ^ seen_gray[0]};

  // the slot read was written at least one word earlier and is written again two words later
  always_ff @(posedge read_clock or posedge read_reset)
    if (read_reset) begin
      running      <= 1'b0;
      read_pointer <= '0;
      read_word    <= '0;
    end else if (restart) begin
      running      <= 1'b0;
      read_pointer <= '0;
      read_word    <= '0;
    end else if (running || seen_pointer == 2'd2) begin
      running      <= 1'b1;
      read_word    <= memory[read_pointer+{1'b0, advance}];
      read_pointer <= read_pointer + {1'b0, advance} + 1'b1;
    end

endmodule
