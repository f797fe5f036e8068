`timescale 1ps / 1ps

// One bit's slicers, dividers and demuxes as the logic sees them. The cocotb bench loads each
// period's capture instants (ps after the load), demux flops and decisions, 54 bits a period: even
// instant, odd instant, even flop, odd flop, even decision, odd decision. A flop takes its decision
// 100 ps after the capture, and each half's divided clock rises at flop 0's capture and falls at
// flop 2's.
module bit_model #(
    parameter int PERIODS = 12
) (
    input  logic                    strobe,
    input  logic [PERIODS*54+3:0]   feed,
    output logic                    even_clock,
    output logic [3:0]              even_data,
    output logic                    odd_clock,
    output logic [3:0]              odd_data
);

  localparam int DEPTH = 1024;

  longint even_time[DEPTH];
  logic [2:0] even_entry[DEPTH];
  longint odd_time[DEPTH];
  logic [2:0] odd_entry[DEPTH];
  int even_head = 0, even_tail = 0, odd_head = 0, odd_tail = 0;

  always @(strobe) begin : load
    longint base;
    int count;
    base  = $time;
    count = int'(feed[3:0]);
    for (int k = 0; k < count; k++) begin
      even_time[even_tail%DEPTH]  = base + longint'(feed[4+k*54+:24]);
      even_entry[even_tail%DEPTH] = {feed[4+k*54+48+:2], feed[4+k*54+52]};
      even_tail                   = even_tail + 1;
      odd_time[odd_tail%DEPTH]    = base + longint'(feed[4+k*54+24+:24]);
      odd_entry[odd_tail%DEPTH]   = {feed[4+k*54+50+:2], feed[4+k*54+53]};
      odd_tail                    = odd_tail + 1;
    end
  end

  initial begin
    even_clock = 1'b0;
    even_data  = 4'b0;
    forever begin
      wait (even_head != even_tail);
      if (even_time[even_head%DEPTH] > $time) #(even_time[even_head%DEPTH] - $time);
      case (even_entry[even_head%DEPTH][2:1])
        2'd0: even_clock = 1'b1;
        2'd2: even_clock = 1'b0;
        default: ;
      endcase
      even_data[even_entry[even_head%DEPTH][2:1]] <= #100 even_entry[even_head%DEPTH][0];
      even_head = even_head + 1;
    end
  end

  initial begin
    odd_clock = 1'b0;
    odd_data  = 4'b0;
    forever begin
      wait (odd_head != odd_tail);
      if (odd_time[odd_head%DEPTH] > $time) #(odd_time[odd_head%DEPTH] - $time);
      case (odd_entry[odd_head%DEPTH][2:1])
        2'd0: odd_clock = 1'b1;
        2'd2: odd_clock = 1'b0;
        default: ;
      endcase
      odd_data[odd_entry[odd_head%DEPTH][2:1]] <= #100 odd_entry[odd_head%DEPTH][0];
      odd_head = odd_head + 1;
    end
  end

endmodule
