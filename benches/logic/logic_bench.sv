`timescale 1ps / 1ps

module logic_bench #(
    parameter int BITS    = 16,
    parameter int PERIODS = 12
) ();

  localparam int FEED = PERIODS * 54 + 4;

  // set by the cocotb bench
  logic                 go = 1'b0;
  longint               word_first = 0;
  longint               transmit_first = 0;
  // half periods of the word clock and the transmit clock, 12.8 ns and 6.4 ns periods at 1.25 Gb/s
  longint               word_half = 6400;
  longint               transmit_half = 3200;
  logic                 strobe = 1'b0;
  logic [BITS*FEED-1:0] feed = '0;
  logic                 reset = 1'b0;
  logic                 lag = 1'b1;
  logic [7:0]           address = '0;
  logic                 read = 1'b0;
  logic                 write = 1'b0;
  logic [15:0]          write_data = '0;

  logic                 word_clock = 1'b0;
  logic                 tx_clock = 1'b0;
  logic                 tx_word_clock = 1'b0;
  logic [BITS-1:0]      even_clock, odd_clock;
  logic [4*BITS-1:0]    even_data, odd_data;
  logic [1:0]           band;
  logic [3*BITS-1:0]    pair;
  logic [6*BITS-1:0]    delay;
  logic [5*BITS-1:0]    reference_even, reference_odd;
  logic                 marker_request;
  logic [16*BITS-1:0]   rx_word;
  logic                 rx_valid;
  logic [15:0]          read_data;
  logic [8*BITS-1:0]    tx_data;

  initial begin
    wait (go);
    #(word_first - $time);
    forever begin
      word_clock = 1'b1;
      #(word_half);
      word_clock = 1'b0;
      #(word_half);
    end
  end

  // the word clock rises with every other bit-pair clock edge
  initial begin
    wait (go);
    #(transmit_first - $time);
    forever begin
      tx_clock      = 1'b1;
      tx_word_clock = ~tx_word_clock;
      #(transmit_half);
      tx_clock = 1'b0;
      #(transmit_half);
    end
  end

  for (genvar b = 0; b < BITS; b++) begin : bits
    bit_model #(
        .PERIODS(PERIODS)
    ) model (
        .strobe    (strobe),
        .feed      (feed[FEED*b+:FEED]),
        .even_clock(even_clock[b]),
        .even_data (even_data[4*b+:4]),
        .odd_clock (odd_clock[b]),
        .odd_data  (odd_data[4*b+:4])
    );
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
      .tx_data_enable(1'b0),
      .tx_word       ('0),
      .tx_data       (tx_data)
  );

endmodule
