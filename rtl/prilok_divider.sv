// Sequential divider for the calibration arithmetic.
// A start pulse takes an unsigned dividend and divisor, and the quotient,
// rounded to the nearest integer, is ready with done 11 cycles later. Two
// quotient bits are found a cycle by restoring division.
`timescale 1ns / 1ps

module prilok_divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [19:0] dividend,
  input  logic [13:0] divisor,
  output logic        done,
  output logic [19:0] quotient
);

  logic        busy;
  logic [3:0]  steps_left;
  logic [13:0] divisor_q;
  logic [19:0] remainder;

  logic [20:0] shifted_first;
  logic [20:0] trial_first;
  logic [19:0] remainder_first;
  logic [20:0] shifted_second;
  logic [20:0] trial_second;
  logic [19:0] remainder_second;

  // Two restoring steps a cycle
  assign shifted_first   = {remainder, quotient[19]};
  assign trial_first     = shifted_first - {7'd0, divisor_q};
  assign remainder_first = trial_first[20] ? shifted_first[19:0] : trial_first[19:0];
  assign shifted_second  = {remainder_first, quotient[18]};
  assign trial_second    = shifted_second - {7'd0, divisor_q};
  assign remainder_second = trial_second[20] ? shifted_second[19:0] : trial_second[19:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      done       <= 1'b0;
      steps_left <= 4'd0;
      divisor_q  <= 14'd0;
      remainder  <= 20'd0;
      quotient   <= 20'd0;
    end else begin
      done <= 1'b0;
      if (start) begin
        // Half the divisor added first rounds to nearest
        busy       <= 1'b1;
        steps_left <= 4'd10;
        divisor_q  <= divisor;
        remainder  <= 20'd0;
        quotient   <= dividend + {7'd0, divisor[13:1]};
      end else if (busy) begin
        remainder  <= remainder_second;
        quotient   <= {quotient[17:0], !trial_first[20], !trial_second[20]};
        steps_left <= steps_left - 4'd1;
        if (steps_left == 4'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
