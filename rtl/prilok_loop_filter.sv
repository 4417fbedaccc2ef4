// Proportional-integral filter of the bang-bang loop with gear shifting.
// Every active cycle the integrator moves by one integral step against the
// sampled detector decision and the proportional step is added on top of it.
// The gains start in the gear given at load and drop one gear at the end of
// any 64-cycle window whose early count is balanced, and at that shift the
// integrator is loaded with its mean over the window.
`timescale 1ns / 1ps

module prilok_loop_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [20:0] preset_integ,
  input  logic [1:0]  preset_gear,
  input  logic        active,
  input  logic        early,
  input  logic [15:0] kp_track,
  input  logic [15:0] ki_track,
  output logic [8:0]  integ_integer,
  output logic [8:0]  level_integer,
  output logic [7:0]  level_fraction,
  output logic [1:0]  gear
);

  localparam int Width = 30;
  localparam logic signed [Width-1:0] Top = Width'((1 << 21) - 1);

  localparam logic [6:0] BalanceLow  = 7'd24;
  localparam logic [6:0] BalanceHigh = 7'd40;

  function automatic logic [20:0] saturate(input logic signed [Width-1:0] value);
    if (value < 0)
      return 21'd0;
    else if (value > Top)
      return 21'h1fffff;
    else
      return value[20:0];
  endfunction

  logic [21:0] kp_gear;
  logic [24:0] ki_gear;
  logic signed [Width-1:0] kp_signed;
  logic signed [Width-1:0] ki_signed;

  logic [5:0]  window_cycle;
  logic [6:0]  early_count;
  logic [26:0] integ_sum;

  logic [20:0] integ;
  logic [20:0] pi_next;
  logic [20:0] integ_step;
  logic [20:0] integ_next;
  logic [20:0] integ_mean;
  logic [6:0]  early_count_next;
  logic [26:0] integ_sum_next;
  logic        window_end;
  logic        balanced;
  logic        shift;

  // Gains of the gear. The integral step falls by 8 at each shift, against 4
  // for the proportional step. A fall of 16 leaves the 64x gear with its
  // integral step above its proportional step, and that gear then slips cycles
  // instead of settling, because its own limit cycle sets the detector gain.
  always_comb begin
    case (gear)
      2'd0: begin
        kp_gear = {kp_track, 6'd0};
        ki_gear = {ki_track, 9'd0};
      end
      2'd1: begin
        kp_gear = {2'd0, kp_track, 4'd0};
        ki_gear = {3'd0, ki_track, 6'd0};
      end
      2'd2: begin
        kp_gear = {4'd0, kp_track, 2'd0};
        ki_gear = {6'd0, ki_track, 3'd0};
      end
      default: begin
        kp_gear = {6'd0, kp_track};
        ki_gear = {9'd0, ki_track};
      end
    endcase
  end

  // Early means the DCO is fast, so both steps go down
  assign kp_signed = early ? -Width'(kp_gear) : Width'(kp_gear);
  assign ki_signed = early ? -Width'(ki_gear) : Width'(ki_gear);

  // Integrator step
  assign integ_step = active ? saturate(Width'(integ) + ki_signed) : integ;

  // Window statistics
  assign early_count_next = early_count + {6'd0, early};
  assign integ_sum_next   = integ_sum + {6'd0, integ_step};
  assign integ_mean       = 21'(integ_sum_next >> 6);
  assign window_end       = active && (window_cycle == 6'd63);
  assign balanced         = (early_count_next >= BalanceLow) && (early_count_next <= BalanceHigh);
  assign shift            = window_end && balanced && (gear != 2'd3);

  assign integ_next = shift ? integ_mean : integ_step;

  // Proportional path
  assign pi_next = active ? saturate(Width'(integ_next) + kp_signed) : integ_next;

  // The dither takes the top 8 fraction bits
  assign {level_integer, level_fraction} = 17'(pi_next >> 4);
  assign integ_integer = 9'(integ >> 12);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ        <= 21'd256 << 12;
      gear         <= 2'd0;
      window_cycle <= 6'd0;
      early_count  <= 7'd0;
      integ_sum    <= 27'd0;
    end else if (load) begin
      integ        <= preset_integ;
      gear         <= preset_gear;
      window_cycle <= 6'd0;
      early_count  <= 7'd0;
      integ_sum    <= 27'd0;
    end else if (active) begin
      integ        <= integ_next;
      window_cycle <= window_cycle + 6'd1;
      early_count  <= window_end ? 7'd0 : early_count_next;
      integ_sum    <= window_end ? 27'd0 : integ_sum_next;
      if (shift)
        gear <= gear + 2'd1;
    end
  end

endmodule
