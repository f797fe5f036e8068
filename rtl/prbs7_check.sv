`timescale 1ps / 1ps

// Two checks of the received PRBS7. The locked check follows a generator loaded from the framed
// stream, so it passes in exactly one eye; shift compares with the stream one bit later (1) or
// earlier (2), which is the next or the previous eye. The self-synchronising check tests each
// half's own decisions, which form PRBS7 as well, against the recurrence, so it passes in every
// eye and counts each wrong decision up to three times.
module prbs7_check (
    input  logic        clock,
    input  logic        reset,
    input  logic [15:0] framed,
    input  logic [15:0] raw,
    input  logic        lock,
    input  logic [ 1:0] shift,
    output logic [ 4:0] mismatches,
    output logic [ 3:0] ones_even,
    output logic [ 3:0] ones_odd,
    output logic [ 3:0] violations_even,
    output logic [ 3:0] violations_odd
);

  logic [ 6:0] history, history_next;
  logic [16:0] bits, bits_next;
  logic [ 6:0] next;
  logic [15:0] expected;
  logic [ 6:0] loaded;
  logic [ 6:0] even_history, odd_history;
  logic [ 6:0] even_state, odd_state;
  logic [ 7:0] even_bits, odd_bits;
  logic [ 4:0] mismatch_sum;
  logic [ 3:0] even_ones_sum, odd_ones_sum, even_wrong_sum, odd_wrong_sum;

  prbs7_word generator (
      .history(history),
      .bits   (bits),
      .next   (next)
  );

  // The expected word is registered from the next history, so the count of mismatches starts at a flop.
  // It is the word the generator gives after a register of ones when it leaves reset.
  assign history_next = (lock && loaded != 7'h00) ? loaded : next;

  prbs7_word lookahead (
      .history(history_next),
      .bits   (bits_next),
      .next   ()
  );

  // latest framed bit first
  for (genvar k = 0; k < 7; k++) begin : load
    assign loaded[k] = framed[15-k];
  end

  // each nibble counted by table, so that only two adds follow
  function automatic logic [2:0] nibble_ones(input logic [3:0] nibble);
    case (nibble)
      4'h0: return 3'd0;
      4'h1, 4'h2, 4'h4, 4'h8: return 3'd1;
      4'h7, 4'hb, 4'hd, 4'he: return 3'd3;
      4'hf: return 3'd4;
      default: return 3'd2;
    endcase
  endfunction

  function automatic logic [4:0] count_ones(input logic [15:0] word);
    return 5'(4'(nibble_ones(word[3:0])) + 4'(nibble_ones(word[7:4])))
         + 5'(4'(nibble_ones(word[11:8])) + 4'(nibble_ones(word[15:12])));
  endfunction

  // one half's eight decisions against b[n] = b[n-6] xor b[n-7]: history, ones, violations
  function automatic logic [14:0] half_check(input logic [6:0] start, input logic [7:0] decisions);
    logic [6:0] state;
    logic [3:0] ones, wrong;
    state = start;
    ones  = '0;
    wrong = '0;
    for (int k = 0; k < 8; k++) begin
      wrong = wrong + 4'(decisions[k] ^ state[5] ^ state[6]);
      ones  = ones + 4'(decisions[k]);
      state = {state[5:0], decisions[k]};
    end
    return {state, ones, wrong};
  endfunction

  for (genvar k = 0; k < 8; k++) begin : halves
    assign even_bits[k] = raw[2*k];
    assign odd_bits[k]  = raw[2*k+1];
  end

  assign mismatch_sum = count_ones(framed ^ expected);
  assign {even_state, even_ones_sum, even_wrong_sum} = half_check(even_history, even_bits);
  assign {odd_state, odd_ones_sum, odd_wrong_sum} = half_check(odd_history, odd_bits);

  // an all-zero load would lock onto the zeros of a marker frame, so it is refused
  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      expected        <= 16'h3040;
      history         <= 7'h7f;
      mismatches      <= '0;
      ones_even       <= '0;
      ones_odd        <= '0;
      violations_even <= '0;
      violations_odd  <= '0;
      even_history    <= '0;
      odd_history     <= '0;
    end else begin
      expected        <= (shift == 2'd1) ? bits_next[16:1] : (shift == 2'd2) ? {bits_next[14:0], bits[15]} : bits_next[15:0];
      history         <= history_next;
      mismatches      <= mismatch_sum;
      ones_even       <= even_ones_sum;
      ones_odd        <= odd_ones_sum;
      violations_even <= even_wrong_sum;
      violations_odd  <= odd_wrong_sum;
      even_history    <= even_state;
      odd_history     <= odd_state;
    end

endmodule
