`timescale 1ps / 1ps

// The logic from reset with every clock running at its own phase and random inputs; every output
// is checked for unknowns at each word and transmit clock after reset is released.
module reset_bench;

`ifndef WORDS
`define WORDS 3000
`endif

  localparam int BITS = 16;

  logic                 reset = 1'b0;
  logic                 word_clock = 1'b0;
  logic                 tx_clock = 1'b0;
  logic                 tx_word_clock = 1'b0;
  logic [BITS-1:0]      even_clock = '0, odd_clock = '0;
  logic [4*BITS-1:0]    even_data = '0, odd_data = '0;
  logic                 lag = 1'b0;
  logic [7:0]           address = '0;
  logic                 read = 1'b0;
  logic                 write = 1'b0;
  logic [15:0]          write_data = '0;
  logic                 tx_data_enable = 1'b0;
  logic [16*BITS-1:0]   tx_word = '0;
  logic [1:0]           band;
  logic [3*BITS-1:0]    pair;
  logic [6*BITS-1:0]    delay;
  logic [5*BITS-1:0]    reference_even, reference_odd;
  logic                 marker_request;
  logic [16*BITS-1:0]   rx_word;
  logic                 rx_valid;
  logic [15:0]          read_data;
  logic [8*BITS-1:0]    tx_data;
  logic                 released = 1'b0;
  int                   unknowns = 0;
  logic [63:0]          noise = 64'h9e3779b97f4a7c15;

  always #6400 word_clock = ~word_clock;

  initial begin
    #1700;
    forever begin
      tx_clock      = 1'b1;
      tx_word_clock = ~tx_word_clock;
      #3200;
      tx_clock = 1'b0;
      #3200;
    end
  end

  // each bit's divided clocks at their own phase
  for (genvar b = 0; b < BITS; b++) begin : clocks
    initial begin
      #(300 + 397 * b);
      forever #3200 even_clock[b] = ~even_clock[b];
    end
    initial begin
      #(1100 + 397 * b + 1600 * (b % 4));
      forever #3200 odd_clock[b] = ~odd_clock[b];
    end
  end

  // decisions and the lag flag change every 400 ps
  always #400 begin
    noise     = {noise[62:0], noise[63] ^ noise[62] ^ noise[60] ^ noise[59]};
    even_data = {even_data[4*BITS-5:0], noise[3:0]};
    odd_data  = {odd_data[4*BITS-5:0], noise[7:4]};
    lag       = noise[9] & noise[17];
    tx_word   = {tx_word[16*BITS-17:0], noise[15:0]};
  end

  link_logic #(
      .BITS(BITS)
  ) dut (
      .reset         (reset),
      .word_clock    (word_clock),
      .even_clock    (even_clock),
      .even_data     (even_data),
      .odd_clock     (odd_clock),
      .odd_data      (odd_data),
      .lag           (lag),
      .band          (band),
      .pair          (pair),
      .delay         (delay),
      .reference_even(reference_even),
      .reference_odd (reference_odd),
      .marker_request(marker_request),
      .rx_word       (rx_word),
      .rx_valid      (rx_valid),
      .address       (address),
      .read          (read),
      .write         (write),
      .write_data    (write_data),
      .read_data     (read_data),
      .tx_clock      (tx_clock),
      .tx_word_clock (tx_word_clock),
      .tx_marker     (marker_request),
      .tx_data_enable(tx_data_enable),
      .tx_word       (tx_word),
      .tx_data       (tx_data)
  );

  // the reduction of a vector with an unknown bit is unknown
  logic parity;
  assign parity = ^{band, pair, delay, reference_even, reference_odd, marker_request, rx_word, rx_valid, read_data,
                    tx_data};

  always @(negedge word_clock) if (released && parity !== 1'b0 && parity !== 1'b1) unknowns++;
  always @(negedge tx_clock) if (released && parity !== 1'b0 && parity !== 1'b1) unknowns++;

  // reset, then training, reads of every register, user words and a scan
  initial begin
    #1000 reset = 1'b1;
    repeat (20) @(posedge word_clock);
    #100 reset = 1'b0;
    released = 1'b1;
    repeat (4) @(posedge word_clock);
    #100 write = 1'b1;
    write_data = 16'h0001;
    address    = 8'h00;
    @(posedge word_clock);
    #100 write = 1'b0;
    for (int index = 0; index < 256; index++) begin
      address = index[7:0];
      read    = 1'b1;
      @(posedge word_clock);
      #100;
    end
    read = 1'b0;
    tx_data_enable = 1'b1;
    repeat (`WORDS) @(posedge word_clock);
    #100 write = 1'b1;
    write_data = 16'h0002;
    address    = 8'h00;
    @(posedge word_clock);
    #100 write = 1'b0;
    repeat (200) @(posedge word_clock);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
