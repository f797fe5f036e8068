`timescale 1ps / 1ps

// Margin scan of one bit and slicer. The scan latches its bit, slicer and limits at its start and
// broadcasts its point with a one-hot select; the selected receive slice steps its pair to the point's
// pair one step a word and applies the point's delay code and reference. The scan steps reference,
// then delay code, then pair (one pair step a point, never wrapping), and holds each point's count
// until the host reads it. At the end it drops the select, and the slice steps back to its trained
// pair and restores its codes, a code far below the last point's taking one word more.
module margin_scan #(
    parameter int BITS     = 16,
    parameter int SETTLE   = 11,
    parameter int PIPELINE = 1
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
    input  logic [4*BITS-1:0] violations_even,
    input  logic [4*BITS-1:0] violations_odd,
    output logic              active,
    output logic              ready,
    output logic              finished,
    output logic [  BITS-1:0] scanned,
    output logic [  BITS-1:0] select,
    output logic              point_half,
    output logic [       2:0] pair,
    output logic [       5:0] delay,
    output logic [       4:0] reference,
    output logic [      15:0] count
);

  // the most pair steps a move takes, from one end of the pairs to the other
  localparam int STEPS_MOST = 7;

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
  logic [3:0] bit_held;
  logic [2:0] pair_first_held, pair_last_held;
  logic [5:0] code_first_held, code_last_held, code_step_held;
  logic [4:0] reference_first_held, reference_last_held, reference_step_held;
  logic [7:0] window_held, timer;
  logic [3:0] violations, counted;
  logic [6:0] next_code;
  logic [5:0] next_reference;

  assign violations     = point_half ? violations_odd[4*bit_held+:4] : violations_even[4*bit_held+:4];
  assign next_code      = 7'(delay) + 7'(code_step_held);
  assign next_reference = 6'(reference) + 6'(reference_step_held);
  assign ready          = (state == READY);
  assign scanned        = active ? BITS'(1) << bit_held : '0;

  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      state                <= IDLE;
      active               <= 1'b0;
      finished             <= 1'b0;
      select               <= '0;
      bit_held             <= '0;
      point_half           <= 1'b0;
      pair_first_held      <= '0;
      pair_last_held       <= '0;
      code_first_held      <= '0;
      code_last_held       <= '0;
      code_step_held       <= '0;
      reference_first_held <= '0;
      reference_last_held  <= '0;
      reference_step_held  <= '0;
      window_held          <= '0;
      pair                 <= '0;
      delay                <= '0;
      reference            <= '0;
      count                <= '0;
      timer                <= '0;
      counted              <= '0;
    end else begin
      // the selected slicer's count is registered before it is added, so each point counts a word later
      counted <= violations;
      case (state)
        IDLE:
        if (start) begin
          active               <= 1'b1;
          finished             <= 1'b0;
          select               <= BITS'(1) << bit_select;
          bit_held             <= bit_select;
          point_half           <= half;
          pair_first_held      <= pair_first;
          pair_last_held       <= pair_last;
          code_first_held      <= code_first;
          code_last_held       <= code_last;
          code_step_held       <= code_step;
          reference_first_held <= reference_first;
          reference_last_held  <= reference_last;
          reference_step_held  <= reference_step;
          window_held          <= window;
          pair                 <= pair_first;
          delay                <= code_first;
          reference            <= reference_first;
          timer                <= 8'(STEPS_MOST);
          state                <= MOVE;
        end

        // the slice's pair moves one step a word from wherever it stands, so the move is timed
        MOVE:
        if (timer == 0) begin
          timer <= 8'(SETTLE + 1 + PIPELINE);
          state <= SETTLING;
        end else timer <= timer - 8'd1;

        SETTLING:
        if (timer == 0) begin
          timer <= window_held;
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
          timer <= '0;
          if (reference_step_held != 0 && next_reference <= 6'(reference_last_held)) reference <= next_reference[4:0];
          else begin
            reference <= reference_first_held;
            if (code_step_held != 0 && next_code <= 7'(code_last_held)) delay <= next_code[5:0];
            else begin
              delay <= code_first_held;
              if (pair < pair_last_held) begin
                pair  <= pair + 3'd1;
                timer <= 8'd1;
              end else begin
                select <= '0;
                timer  <= 8'(STEPS_MOST + PIPELINE + 1);
                state  <= RETURN;
              end
            end
          end
        end

        // the slice steps back to its trained pair and then restores its codes
        RETURN:
        if (timer == 0) begin
          active   <= 1'b0;
          finished <= 1'b1;
          state    <= IDLE;
        end else timer <= timer - 8'd1;

        default: state <= IDLE;
      endcase
    end

endmodule
