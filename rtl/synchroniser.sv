`timescale 1ps / 1ps

module synchroniser #(
    parameter int WIDTH = 1
) (
    input  logic             clock,
    input  logic             reset,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      first <= '0;
      out   <= '0;
    end else begin
      first <= in;
      out   <= first;
    end

endmodule
