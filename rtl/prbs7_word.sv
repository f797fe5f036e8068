`timescale 1ps / 1ps

// b[n] = b[n-6] xor b[n-7]; history[0] is the latest bit, bits[0] the first one out
module prbs7_word (
    input  logic [ 6:0] history,
    output logic [16:0] bits,
    output logic [ 6:0] next
);

  function automatic logic [23:0] run(input logic [6:0] start);
    logic [ 6:0] state;
    logic [16:0] out;
    logic [ 6:0] after;
    state = start;
    after = start;
    for (int k = 0; k < 17; k++) begin
      out[k] = state[5] ^ state[6];
      state  = {state[5:0], out[k]};
      if (k == 15) after = state;
    end
    return {after, out};
  endfunction

  assign {next, bits} = run(history);

endmodule
