`timescale 1ps / 1ps

// One bit's applied codes: the trainer's, or while the scan selects the bit, the scan's point. The
// pair steps one step a word to the point's pair and, once the select drops, back to the trained pair,
// and only then does the bit take the trainer's codes again.
module scan_override #(
    parameter int BACK = 32
) (
    input  logic       clock,
    input  logic       reset,
    // scan point, broadcast by the control block
    input  logic       select,
    input  logic       half,
    input  logic [2:0] point_pair,
    input  logic [5:0] point_delay,
    input  logic [4:0] point_reference,
    // trainer's codes
    input  logic [2:0] trained_pair,
    input  logic [5:0] trained_delay,
    input  logic [4:0] trained_reference_even,
    input  logic [4:0] trained_reference_odd,
    // to the analog slice
    output logic [2:0] pair,
    output logic [5:0] delay,
    output logic [4:0] reference_even,
    output logic [4:0] reference_odd
);

  logic selected, overriding, held_half;
  logic [2:0] held_pair, target, stepped, own_pair;
  logic [5:0] held_delay, wanted, applied;
  logic [4:0] held_reference;

  // The point comes from the other block, so it is registered here before it is used. It holds its
  // last value once the select drops, which keeps the scan's codes through the return.
  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      selected       <= 1'b0;
      held_half      <= 1'b0;
      held_pair      <= '0;
      held_delay     <= '0;
      held_reference <= '0;
    end else begin
      selected <= select;
      if (select) begin
        held_half      <= half;
        held_pair      <= point_pair;
        held_delay     <= point_delay;
        held_reference <= point_reference;
      end
    end

  // pair stepper
  assign target = selected ? held_pair : trained_pair;

  always_comb
    if (pair == target) stepped = pair;
    else if (target > pair) stepped = pair + 3'd1;
    else stepped = pair - 3'd1;

  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      own_pair   <= '0;
      overriding <= 1'b0;
      applied    <= '0;
    end else begin
      own_pair   <= stepped;
      overriding <= selected || (overriding && pair != trained_pair);
      applied    <= delay;
    end

  // A move back across most of the line would bring the slicer clock's edge within 600 ps of the one
  // before, so the code goes back at most BACK codes a word, as the trainer's does.
  assign wanted = overriding ? held_delay : trained_delay;

  // the other slicer keeps its trained reference
  assign pair           = overriding ? own_pair : trained_pair;
  assign delay          = (7'(applied) > 7'(wanted) + 7'(BACK)) ? applied - 6'(BACK) : wanted;
  assign reference_even = (overriding && !held_half) ? held_reference : trained_reference_even;
  assign reference_odd  = (overriding && held_half) ? held_reference : trained_reference_odd;

endmodule
