`timescale 1ps / 1ps

// Each half's demux word holds four decisions, earliest in bit 0, read on that half's own divided
// clock. The even half's clock runs the 1:2. Both dividers start in any state, so the odd half's
// groups can lead the even half's by zero to three slicer periods; odd_offset picks the odd
// decisions that go with each even group out of the last eight, and the edge of the even clock
// that takes the odd group.
module rx_gearbox (
    input  logic        even_clock,
    input  logic        even_reset,
    input  logic [ 3:0] even_data,
    input  logic        odd_clock,
    input  logic        odd_reset,
    input  logic [ 3:0] odd_data,
    input  logic [ 2:0] odd_offset,
    output logic        write,
    output logic [15:0] word
);

  logic [2:0] offset, window_start;
  logic [3:0] odd_group, odd_rising, odd_falling;
  logic       falling;
  logic [3:0] even_now, even_previous, even_oldest;
  logic [3:0] odd_now, odd_previous;
  logic [7:0] odd_history;
  logic [3:0] odd_window;
  logic [7:0] group, group_previous;
  logic       phase;

  synchroniser #(
      .WIDTH(3)
  ) offset_sync (
      .clock(even_clock),
      .reset(even_reset),
      .in   (odd_offset),
      .out  (offset)
  );

  always_ff @(posedge odd_clock or posedge odd_reset)
    if (odd_reset) odd_group <= '0;
    else odd_group <= odd_data;

  // The odd group's edge lands 0.8, 2.4, 4.0 or 5.6 ns before the even clock's rising edge, and the
  // offsets 1, 2, 3 and 4 read those phases in order. The group is taken on the falling edge at the
  // first two and on the rising edge at the others, so it is always taken 4.0 ns or more after its
  // own edge, and a taking on the falling edge reaches the rising one half a period later. The
  // offset's decode is registered, so the selects start at flops.
  always_ff @(posedge even_clock or posedge even_reset)
    if (even_reset) begin
      falling      <= 1'b0;
      window_start <= '0;
    end else begin
      falling      <= (offset == 3'd1) || (offset == 3'd2);
      window_start <= (offset > 3'd4) ? 3'd4 : offset;
    end

  always_ff @(posedge even_clock or posedge even_reset)
    if (even_reset) odd_rising <= '0;
    else odd_rising <= odd_group;

  always_ff @(negedge even_clock or posedge even_reset)
    if (even_reset) odd_falling <= '0;
    else odd_falling <= odd_group;

  // the even groups wait one period more, as the group taken on the falling edge does
  always_ff @(posedge even_clock or posedge even_reset)
    if (even_reset) begin
      even_now       <= '0;
      even_previous  <= '0;
      even_oldest    <= '0;
      odd_now        <= '0;
      odd_previous   <= '0;
      group_previous <= '0;
      phase          <= 1'b0;
      write          <= 1'b0;
      word           <= '0;
    end else begin
      even_now       <= even_data;
      even_previous  <= even_now;
      even_oldest    <= even_previous;
      odd_now        <= falling ? odd_falling : odd_rising;
      odd_previous   <= odd_now;
      group_previous <= group;
      phase          <= ~phase;
      write          <= phase;
      if (phase) word <= {group, group_previous};
    end

  // sampling order: even decision then the odd one half a period later
  assign odd_history = {odd_now, odd_previous};
  assign odd_window  = odd_history[window_start+:4];

  for (genvar k = 0; k < 4; k++) begin : interleave
    assign group[2*k]   = even_oldest[k];
    assign group[2*k+1] = odd_window[k];
  end

endmodule
