`timescale 1ps / 1ps

// asserts at once, releases on the second edge of its own clock
module reset_sync (
    input  logic clock,
    input  logic reset_in,
    output logic reset
);

  logic first;

  always_ff @(posedge clock or posedge reset_in)
    if (reset_in) begin
      first <= 1'b1;
      reset <= 1'b1;
    end else begin
      first <= 1'b0;
      reset <= first;
    end

endmodule
