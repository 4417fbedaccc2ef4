// First-order delta-sigma on the fine code
`timescale 1ns / 1ps

module prilok_dsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       advance,
  input  logic [8:0] level_integer,
  input  logic [7:0] level_fraction,
  output logic [8:0] code
);

  logic [7:0] accumulator;
  logic [8:0] accumulator_sum;
  logic [9:0] code_sum;

  assign accumulator_sum = {1'b0, accumulator} + {1'b0, level_fraction};
  assign code_sum        = {1'b0, level_integer} + {9'd0, accumulator_sum[8]};

  // The carry can push 511 past the top of the DAC, so hold it there
  assign code = code_sum[9] ? 9'd511 : code_sum[8:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      accumulator <= 8'd0;
    else if (clear)
      accumulator <= 8'd0;
    else if (advance)
      accumulator <= accumulator_sum[7:0];
  end

endmodule
