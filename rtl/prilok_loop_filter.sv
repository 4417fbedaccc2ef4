// Proportional-integral filter of the bang-bang loop with gear shifting.
// Every active cycle the integrator moves one integral step against the detector
// decision, and the proportional step is added on top of it for the dither. The
// gains start in the preset gear and fall one gear at the end of a window whose
// halves are each balanced and which holds no run of more than 8 equal decisions;
// at that shift the integrator is loaded with its mean over the window.
`timescale 1ns / 1ps

module prilok_loop_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [20:0] preset_integ,
  input  logic [1:0]  preset_gear,
  input  logic        gear_set,
  input  logic [1:0]  gear_value,
  input  logic        gear_hold,
  input  logic        active,
  input  logic        early,
  input  logic [15:0] kp_track,
  input  logic [15:0] ki_track,
  output logic [8:0]  integ_integer,
  output logic [8:0]  level_integer,
  output logic [7:0]  level_fraction,
  output logic [1:0]  gear,
  output logic        shift,
  output logic        window_end,
  output logic [20:0] window_mean
);

  localparam int Width = 30;
  localparam logic signed [Width-1:0] Top = Width'((1 << 21) - 1);

  // Half-window balance, from the spread of a loop at its limit cycle with
  // 6 ps rms detector jitter (at most 3 off in a half of 16, 5 in a half of 32)
  localparam int SlackShort = 3;
  localparam int SlackLong  = 5;
  localparam int RunLimit   = 8;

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

  logic        long_window;
  logic [5:0]  window_cycle;
  logic [5:0]  first_half;
  logic [5:0]  second_half;
  logic [3:0]  run_length;
  logic        run_broken;
  logic        last_early;
  logic [26:0] integ_sum;

  logic [20:0] integ;
  logic [20:0] pi_next;
  logic [20:0] integ_step;
  logic [20:0] integ_next;
  logic [26:0] integ_sum_next;
  logic        second_half_now;
  logic [5:0]  first_half_next;
  logic [5:0]  second_half_next;
  logic [3:0]  run_length_next;
  logic        run_broken_next;
  logic        balanced;
  logic        half_ok_first;
  logic        half_ok_second;

  // Gear gains: kp falls by 4 and ki by 8 at each shift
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

  assign integ_step = active ? saturate(Width'(integ) + ki_signed) : integ;

  // Window statistics
  assign long_window      = gear[1];
  assign second_half_now  = long_window ? window_cycle[5] : window_cycle[4];
  assign first_half_next  = first_half + {5'd0, early && !second_half_now};
  assign second_half_next = second_half + {5'd0, early && second_half_now};
  assign integ_sum_next   = integ_sum + {6'd0, integ_step};

  // A run is counted from its start even when that lies before the window, so
  // a window that opens on the tail of a long run does not pass as settled.
  always_comb begin
    if (run_length == 4'd0 || early != last_early)
      run_length_next = 4'd1;
    else if (run_length == 4'(RunLimit + 1))
      run_length_next = run_length;
    else
      run_length_next = run_length + 4'd1;
  end
  assign run_broken_next = (window_cycle != 6'd0 && run_broken)
                           || run_length_next > 4'(RunLimit);

  assign window_end = active && (long_window ? window_cycle == 6'd63 : window_cycle == 6'd31);
  assign window_mean = long_window ? 21'(integ_sum_next >> 6) : 21'(integ_sum_next >> 5);

  always_comb begin
    if (long_window) begin
      half_ok_first  = (first_half  >= 6'(16 - SlackLong)) && (first_half  <= 6'(16 + SlackLong));
      half_ok_second = (second_half_next >= 6'(16 - SlackLong))
                       && (second_half_next <= 6'(16 + SlackLong));
    end else begin
      half_ok_first  = (first_half  >= 6'(8 - SlackShort)) && (first_half  <= 6'(8 + SlackShort));
      half_ok_second = (second_half_next >= 6'(8 - SlackShort))
                       && (second_half_next <= 6'(8 + SlackShort));
    end
  end
  assign balanced = half_ok_first && half_ok_second && !run_broken_next;
  assign shift    = window_end && balanced && !gear_hold && (gear != 2'd3);

  assign integ_next = shift ? window_mean : integ_step;

  // Proportional path and the dither's share
  assign pi_next = active ? saturate(Width'(integ_next) + kp_signed) : integ_next;
  assign {level_integer, level_fraction} = 17'(pi_next >> 4);
  assign integ_integer = integ[20:12];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ        <= 21'd256 << 12;
      gear         <= 2'd0;
      window_cycle <= 6'd0;
      first_half   <= 6'd0;
      second_half  <= 6'd0;
      run_length   <= 4'd0;
      run_broken   <= 1'b0;
      last_early   <= 1'b0;
      integ_sum    <= 27'd0;
    end else if (load) begin
      integ        <= preset_integ;
      gear         <= preset_gear;
      window_cycle <= 6'd0;
      first_half   <= 6'd0;
      second_half  <= 6'd0;
      run_length   <= 4'd0;
      run_broken   <= 1'b0;
      integ_sum    <= 27'd0;
    end else begin
      if (active) begin
        integ      <= integ_next;
        last_early <= early;
        run_length <= run_length_next;
      end

      // A gear write restarts the window and the run in the new gear
      if (gear_set) begin
        gear         <= gear_value;
        window_cycle <= 6'd0;
        first_half   <= 6'd0;
        second_half  <= 6'd0;
        run_length   <= 4'd0;
        run_broken   <= 1'b0;
        integ_sum    <= 27'd0;
      end else if (active) begin
        if (window_end) begin
          window_cycle <= 6'd0;
          first_half   <= 6'd0;
          second_half  <= 6'd0;
          run_broken   <= 1'b0;
          integ_sum    <= 27'd0;
        end else begin
          window_cycle <= window_cycle + 6'd1;
          first_half   <= first_half_next;
          second_half  <= second_half_next;
          run_broken   <= run_broken_next;
          integ_sum    <= integ_sum_next;
        end
        if (shift)
          gear <= gear + 2'd1;
      end
    end
  end

endmodule
