`timescale 1ps / 1ps

// The register port alone on the word clock: bit BIT's codes and references written and read back.
// Each clock prints read_data and the bit's pins; each write and read prints the clock it starts on.
module register_bench;

  localparam int BITS = 16;

  logic               reset = 1'b1;
  logic               word_clock = 1'b0;
  logic [7:0]         address = '0;
  logic               read = 1'b0;
  logic               write = 1'b0;
  logic [15:0]        write_data = '0;
  logic [1:0]         band;
  logic [3*BITS-1:0]  pair;
  logic [6*BITS-1:0]  delay;
  logic [5*BITS-1:0]  reference_even, reference_odd;
  logic               marker_request, rx_valid;
  logic [16*BITS-1:0] rx_word;
  logic [15:0]        read_data;
  logic [8*BITS-1:0]  tx_data;
  int                 clocks = 0;

  link_logic #(
      .BITS(BITS)
  ) dut (
      .reset         (reset),
      .word_clock    (word_clock),
      .even_clock    ('0),
      .even_data     ('0),
      .odd_clock     ('0),
      .odd_data      ('0),
      .lag           (1'b0),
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
      .tx_clock      (1'b0),
      .tx_word_clock (1'b0),
      .tx_marker     (1'b0),
      .tx_data_enable(1'b0),
      .tx_word       ('0),
      .tx_data       (tx_data)
  );

  always #6400 word_clock = ~word_clock;

  always @(posedge word_clock) clocks <= clocks + 1;

  always @(negedge word_clock)
    if (!reset)
      $display("clock %0d read %0h pins %0d %0d %0d %0d", clocks, read_data, pair[3*`BIT+:3], delay[6*`BIT+:6],
               reference_even[5*`BIT+:5], reference_odd[5*`BIT+:5]);

  task automatic put(input logic [7:0] where, input logic [15:0] data);
    $display("write %0h at %0d", where, clocks);
    address    = where;
    write_data = data;
    write      = 1'b1;
    @(posedge word_clock);
    #100 write = 1'b0;
    address = 8'h00;
  endtask

  task automatic get(input logic [7:0] where);
    $display("read %0h at %0d", where, clocks);
    address = where;
    repeat (24) @(posedge word_clock);
    #100 address = 8'h00;
    repeat (20) @(posedge word_clock);
    #100;
  endtask

  initial begin
    repeat (3) @(posedge word_clock);
    #100 reset = 1'b0;
    repeat (24) @(posedge word_clock);
    #100;
    put(8'h20 + `BIT, 16'(6 | 17 << 3));
    put(8'h30 + `BIT, 16'(9 | 21 << 5));
    repeat (20) @(posedge word_clock);
    #100;
    get(8'h20 + `BIT);
    get(8'h30 + `BIT);
    put(8'h20 + `BIT, 16'(2 | 40 << 3));
    repeat (20) @(posedge word_clock);
    #100;
    get(8'h30 + `BIT);
    get(8'h20 + `BIT);
    $finish;
  end

endmodule
