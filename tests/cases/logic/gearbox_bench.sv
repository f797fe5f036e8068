`timescale 1ps / 1ps

// One bit's two halves sampling the serial stream b[n] = n-th bit of PRBS7: even decision of
// period m takes b[2m], odd b[2m+1]; each demux flop k of a half takes period m with
// (m - start) mod 4 = k half a period after the decision, and the half's divided clock rises
// with flop 0 and falls with flop 2.
module gearbox_bench;

  logic        reset = 1'b0;
  logic        even_clock = 1'b0, odd_clock = 1'b0;
  logic [ 3:0] even_data = '0, odd_data = '0;
  logic [4:0]  write;
  logic [79:0] word;
  logic        even_reset, odd_reset;
  logic [ 6:0] history = 7'h7f;
  logic [127:0] stream;

  reset_sync even_reset_sync (.clock(even_clock), .reset_in(reset), .reset(even_reset));
  reset_sync odd_reset_sync (.clock(odd_clock), .reset_in(reset), .reset(odd_reset));
  // one gearbox for each odd offset
  for (genvar offset = 0; offset < 5; offset++) begin : gearboxes
    rx_gearbox gearbox (.even_clock(even_clock), .even_reset(even_reset), .even_data(even_data),
                        .odd_clock(odd_clock), .odd_reset(odd_reset), .odd_data(odd_data),
                        .odd_offset(3'(offset)), .write(write[offset]), .word(word[16*offset+:16]));
  end

  // one period of PRBS7 and the bit after it
  initial
    for (int n = 0; n < 128; n++) begin
      stream[n] = history[5] ^ history[6];
      history   = {history[5:0], stream[n]};
    end

  initial begin
    #1000 reset = 1'b1;
    #30000 reset = 1'b0;
  end

  // the even half's captures at 1600 m + 900 ps, the odd half's 800 ps later
  initial begin
    #900;
    for (int m = 0; m < 400; m++) begin
      if ((m - `EVEN_START + 400) % 4 == 0) even_clock = 1'b1;
      if ((m - `EVEN_START + 400) % 4 == 2) even_clock = 1'b0;
      even_data[(m-`EVEN_START+400)%4] <= #100 stream[(2*m)%127];
      #1600;
    end
  end

  initial begin
    #1700;
    for (int m = 0; m < 400; m++) begin
      if ((m - `ODD_START + 400) % 4 == 0) odd_clock = 1'b1;
      if ((m - `ODD_START + 400) % 4 == 2) odd_clock = 1'b0;
      odd_data[(m-`ODD_START+400)%4] <= #100 stream[(2*m+1)%127];
      #1600;
    end
  end

  always @(posedge even_clock)
    if (!even_reset)
      for (int offset = 0; offset < 5; offset++)
        if (write[offset]) $display("word %0d %h", offset, word[16*offset+:16]);

  initial #(400 * 1600 + 5000) $finish;

endmodule
