// Reset test: every flop starts unknown, and no output may stay unknown
`timescale 1ns / 1ps

module tb_reset_unknowns;

  localparam int ResetCycles = 4;
  localparam int RunCycles   = 2000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb_clk = 1'b0;
  logic        early = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [8:0]  fine;
  logic        filter_bypass;
  logic [1:0]  div_sel;
  logic        div_rst;
  logic        pd;
  logic        lock;
  logic        lol;
  logic        cal_err;

  prilok_logic dut (.*);

  // ref_clk at 100 MHz and fb_clk near 100 MHz once the divider runs
  always #5 clk = ~clk;
  always #5.1 fb_clk = (div_rst === 1'b0) ? ~fb_clk : 1'b0;

  bit unknown[10];
  int count;

  task automatic sample();
    unknown[0]  |= $isunknown(band);
    unknown[1]  |= $isunknown(fine);
    unknown[2]  |= $isunknown(filter_bypass);
    unknown[3]  |= $isunknown(div_sel);
    unknown[4]  |= $isunknown(div_rst);
    unknown[5]  |= $isunknown(pd);
    unknown[6]  |= $isunknown(lock);
    unknown[7]  |= $isunknown(lol);
    unknown[8]  |= $isunknown(cal_err);
    for (int addr = 0; addr < 16; addr++) begin
      reg_addr = 4'(addr);
      #0.01;
      unknown[9]  |= $isunknown(reg_rdata);
    end
  endtask

  // Reset held for ResetCycles, then the logic runs on its own from power-up
  initial begin
    repeat (ResetCycles) begin
      @(negedge clk);
      sample();
    end
    rst_n = 1'b1;
    repeat (RunCycles) begin
      @(negedge clk);
      sample();
    end
    count = 0;
    foreach (unknown[index])
      count += unknown[index];
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
