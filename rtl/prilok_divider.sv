// Sequential divider for the calibration arithmetic.
// A start pulse takes an unsigned dividend and divisor, and the quotient,
// rounded to the nearest integer, is ready with done 21 cycles later. One
// quotient bit is found a cycle by restoring division.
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

  logic [4:0]  bits_left;
  logic [13:0] divisor_q;
  logic        busy;
  logic [19:0] remainder;
  logic [20:0] shifted;
  logic [20:0] trial;

  assign shifted = {remainder, quotient[19]};
  assign trial   = shifted - {7'd0, divisor_q};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      bits_left <= 5'd0;
      divisor_q <= 14'd0;
      remainder <= 20'd0;
      quotient  <= 20'd0;
    end else begin
      done <= 1'b0;
      if (start) begin
        // Half the divisor added first rounds to nearest
        busy      <= 1'b1;
        bits_left <= 5'd20;
        divisor_q <= divisor;
        remainder <= 20'd0;
        quotient  <= dividend + {7'd0, divisor[13:1]};
      end else if (busy) begin
        if (trial[20]) begin
          remainder <= shifted[19:0];
          quotient  <= {quotient[18:0], 1'b0};
        end else begin
          remainder <= trial[19:0];
          quotient  <= {quotient[18:0], 1'b1};
        end
        bits_left <= bits_left - 5'd1;
        if (bits_left == 5'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
