`timescale 1ps / 1ps

// Margin scan of one bit and slicer. The scan takes the bit's codes, steps reference, then delay
// code, then pair (one pair step a word, never wrapping), and holds each point's count until the
// host reads it. It ends by stepping the pair back through every pair to the trained one and
// restoring the trained codes.
module margin_scan #(
    parameter int BITS   = 16,
    parameter int SETTLE = 11
) (
    input  logic              clock,
    input  logic              reset,
    input  logic              start,
    input  logic [       3:0] bit_select,
    input  logic              half,
    input  logic [       2:0] pair_first,
    input  logic [       2:0] pair_last,
    input  logic [       5:0] code_first,
    input  logic [       5:0] code_last,
    input  logic [       5:0] code_step,
    input  logic [       4:0] reference_first,
    input  logic [       4:0] reference_last,
    input  logic [       4:0] reference_step,
    input  logic [       7:0] window,
    input  logic              count_read,
    input  logic [       2:0] trained_pair,
    input  logic [       5:0] trained_delay,
    input  logic [       4:0] trained_reference_even,
    input  logic [       4:0] trained_reference_odd,
    input  logic [4*BITS-1:0] violations_even,
    input  logic [4*BITS-1:0] violations_odd,
    output logic              active,
    output logic              ready,
    output logic              finished,
    output logic [       2:0] pair,
    output logic [       5:0] delay,
    output logic [       4:0] reference_even,
    output logic [       4:0] reference_odd,
    output logic [      15:0] count,
    output logic [       4:0] reference
);

  typedef enum logic [2:0] {
    IDLE,
    MOVE,
    SETTLING,
    COUNTING,
    READY,
    NEXT,
    RETURN
  } state_t;

  state_t state;
  logic [2:0] target_pair;
  logic [7:0] timer;
  logic [3:0] violations, counted;
  logic [6:0] next_code;
  logic [5:0] next_reference;

  assign violations     = half ? violations_odd[4*bit_select+:4] : violations_even[4*bit_select+:4];
  assign next_code      = 7'(delay) + 7'(code_step);
  assign next_reference = 6'(reference) + 6'(reference_step);
  assign ready          = (state == READY);

  // the other slicer keeps its trained code
  assign reference_even = half ? trained_reference_even : reference;
  assign reference_odd  = half ? reference : trained_reference_odd;

  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      state          <= IDLE;
      active         <= 1'b0;
      finished       <= 1'b0;
      target_pair    <= '0;
      pair           <= '0;
      delay          <= '0;
      reference      <= '0;
      count          <= '0;
      timer          <= '0;
      counted        <= '0;
    end else begin
      // the selected slicer's count is registered before it is added, so each point counts a word later
      counted <= violations;
      case (state)
        IDLE:
        if (start) begin
          active         <= 1'b1;
          finished       <= 1'b0;
          pair           <= trained_pair;
          delay          <= code_first;
          reference      <= reference_first;
          target_pair    <= pair_first;
          state          <= MOVE;
        end

        MOVE:
        if (pair != target_pair) pair <= (target_pair > pair) ? pair + 3'd1 : pair - 3'd1;
        else begin
          timer <= 8'(SETTLE + 1);
          state <= SETTLING;
        end

        SETTLING:
        if (timer == 0) begin
          timer <= window;
          count <= '0;
          state <= COUNTING;
        end else timer <= timer - 8'd1;

        COUNTING: begin
          if (count <= 16'hffff - 16'd15) count <= count + 16'(counted);
          else count <= 16'hffff;
          timer <= timer - 8'd1;
          if (timer <= 8'd1) state <= READY;
        end

        READY: if (count_read) state <= NEXT;

        NEXT: begin
          state <= MOVE;
          if (reference_step != 0 && next_reference <= 6'(reference_last)) reference <= next_reference[4:0];
          else begin
            reference <= reference_first;
            if (code_step != 0 && next_code <= 7'(code_last)) delay <= next_code[5:0];
            else begin
              delay <= code_first;
              if (pair < pair_last) target_pair <= pair + 3'd1;
              else begin
                target_pair <= trained_pair;
                state       <= RETURN;
              end
            end
          end
        end

        RETURN:
        if (pair != target_pair) pair <= (target_pair > pair) ? pair + 3'd1 : pair - 3'd1;
        else begin
          delay          <= trained_delay;
          reference      <= half ? trained_reference_odd : trained_reference_even;
          active         <= 1'b0;
          finished       <= 1'b1;
          state          <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
