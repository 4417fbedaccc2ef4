// Settling run: the loop logic with a divider and a detector fitted to the corner
`timescale 1ps/1fs

module loop_settle (
  input  logic [2:0]  pins_in,
  output logic [24:0] pins_out
);

  logic        dco;
  logic        ref_clk;
  logic        fb_clk;
  logic        early;
  logic [22:0] logic_out;
  logic [1:0]  div_sel;
  logic        div_rst;

  logic [31:0] fit [0:0];
  logic [31:0] first_edge;
  logic [7:0]  waiting;
  logic [3:0]  phase;
  logic        started;
  logic [3:0]  ratio;
  logic        divided;

  assign {fb_clk, dco, ref_clk} = pins_in;
  assign pins_out = {logic_out, divided, early};
  assign div_sel = logic_out[8:7];
  assign div_rst = logic_out[6];

  loop_logic u_loop (
    .pins_in  ({early, fb_clk, ref_clk}),
    .pins_out (logic_out)
  );

  // Divider fit: the falling DCO edge after the release that the first
  // fb_clk edge follows. The divider's delay is an XSPICE buffer between divided and
  // fb_clk, because a delay inside the logic's simulator can lose an edge.
  initial begin
    fit[0] = 32'hxxxxxxxx;
    $readmemh("loop_divider.hex", fit);
    if ($isunknown(fit[0]) || fit[0] == 0) begin
      $display("loop_settle: error: loop_divider.hex is missing or holds no edge");
      $finish;
    end
    first_edge = fit[0];
    $display("loop_settle: first fb edge on falling DCO edge %0d", first_edge);
  end

  // Divider: divided rises on the first_edge-th falling DCO edge after div_rst
  // falls and on every ratio-th edge after it, high for half the ratio, as
  // pll_div counts the falling edges of ph1
  assign ratio = 4'd6 + {2'd0, div_sel};

  initial begin
    waiting = 8'd0;
    phase   = 4'd0;
    started = 1'b0;
    divided = 1'b0;
  end

  always @(negedge dco or posedge div_rst) begin
    if (div_rst) begin
      waiting <= first_edge[7:0] - 8'd1;
      phase   <= 4'd0;
      started <= 1'b0;
      divided <= 1'b0;
    end else if (!started) begin
      if (waiting == 8'd0) begin
        started <= 1'b1;
        phase   <= 4'd0;
        divided <= 1'b1;
      end else begin
        waiting <= waiting - 8'd1;
      end
    end else begin
      phase   <= (phase + 4'd1 == ratio) ? 4'd0 : phase + 4'd1;
      divided <= ((phase + 4'd1 == ratio) ? 4'd0 : phase + 4'd1) < ratio / 2;
    end
  end

  // Detector: early when fb_clk rose within the half period before ref_clk
  initial early = 1'b0;

  always @(posedge ref_clk)
    early <= fb_clk;

endmodule
