// Feedback edge counter, fb_clk domain into ref_clk.
// Two 12-bit counters run on the rising and the falling edge of fb_clk and are
// kept in Gray code, so a ref_clk sample caught mid-change is off by at most one.
// Each crosses through its own two-flop synchroniser, and the sum is the count
// of both edges, registered and read modulo 4096 as differences between samples.
`timescale 1ns / 1ps

module prilok_fb_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb_clk,
  output logic [11:0] edges
);

  logic [11:0] rise_binary;
  logic [11:0] rise_gray;
  logic [11:0] fall_binary;
  logic [11:0] fall_gray;
  logic [11:0] rise_next;
  logic [11:0] fall_next;

  logic [11:0] rise_meta;
  logic [11:0] rise_sync;
  logic [11:0] fall_meta;
  logic [11:0] fall_sync;
  logic [11:0] rise_count;
  logic [11:0] fall_count;

  function automatic logic [11:0] to_binary(input logic [11:0] gray);
    logic [11:0] binary;
    binary[11] = gray[11];
    for (int bit_index = 10; bit_index >= 0; bit_index--)
      binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
    return binary;
  endfunction

  assign rise_next = rise_binary + 12'd1;
  assign fall_next = fall_binary + 12'd1;

  // fb_clk domain
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_binary <= 12'd0;
      rise_gray   <= 12'd0;
    end else begin
      rise_binary <= rise_next;
      rise_gray   <= rise_next ^ (rise_next >> 1);
    end
  end

  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      fall_binary <= 12'd0;
      fall_gray   <= 12'd0;
    end else begin
      fall_binary <= fall_next;
      fall_gray   <= fall_next ^ (fall_next >> 1);
    end
  end

  // Synchronisers into ref_clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_meta <= 12'd0;
      rise_sync <= 12'd0;
      fall_meta <= 12'd0;
      fall_sync <= 12'd0;
    end else begin
      rise_meta <= rise_gray;
      rise_sync <= rise_meta;
      fall_meta <= fall_gray;
      fall_sync <= fall_meta;
    end
  end

  assign rise_count = to_binary(rise_sync);
  assign fall_count = to_binary(fall_sync);

  // The sum is registered to keep the Gray decode out of the window arithmetic
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      edges <= 12'd0;
    else
      edges <= rise_count + fall_count;
  end

endmodule
