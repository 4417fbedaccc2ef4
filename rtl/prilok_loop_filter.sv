// Proportional-integral filter of the bang-bang loop with gear shifting.
// Every active cycle the integrator moves one integral step against the detector
// decision, and the fine code is the integrator plus the proportional step with a
// first-order dither on the fraction. The gains start in the preset gear and fall
// one gear at the end of a window whose halves are each balanced and which holds
// no run of more than 8 equal decisions. At that shift the integrator is loaded
// with its mean over the window. A close into the 64x gear holds the integrator
// until early first changes sign, so the proportional path alone slews the
// divider's restart error, but for at most HoldLimit decisions. The 64x and
// 16x gears never end at their first window, which holds the restart error or
// the larger limit cycle of the gear before. The 4x gear may end at its first
// window, so that window opens only at the first change of sign after the
// shift, once the 16x gear's swing has been slewed out.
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
  input  logic [13:0] kp_track,
  input  logic [9:0]  ki_track,
  output logic [8:0]  integ_integer,
  output logic [8:0]  code,
  output logic [1:0]  gear,
  output logic        shift,
  output logic        window_end,
  output logic [20:0] window_mean
);

  // Half-window balance, at most 3 off in a half of 16 and 5 in a half of 32.
  // The spread of a loop at its limit cycle follows the detector jitter against
  // the gear's step. These were set at 6 ps against a 0.4 ps tracking step, and
  // the budget's worst corner, 12 ps against a step near 1 ps, keeps about the
  // same ratio in the 16x and 4x gears.
  localparam int SlackShort = 3;
  localparam int SlackLong  = 5;
  localparam int RunLimit   = 8;
  localparam int HoldLimit  = 64;
  localparam int OpenLimit  = 16;

  function automatic logic [20:0] add_up(input logic [20:0] base, input logic [20:0] step);
    logic [21:0] sum;
    sum = {1'b0, base} + {1'b0, step};
    return sum[21] ? 21'h1fffff : sum[20:0];
  endfunction

  function automatic logic [20:0] add_down(input logic [20:0] base, input logic [20:0] step);
    logic [21:0] difference;
    difference = {1'b0, base} - {1'b0, step};
    return difference[21] ? 21'd0 : difference[20:0];
  endfunction

  // Proportional step and first-order dither in one sum: the code is the
  // whole part of the step's result plus the accumulator, which keeps the
  // fraction's top 8 bits. A result beyond either end of the integrator is
  // handled as the saturated value would be.
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic [16:0] dither(input logic [20:0] base, input logic [20:0] step,
                                         input logic up, input logic [7:0] accumulator);
    logic [22:0] plain;
    logic [22:0] with_accumulator;
    logic        beyond;
    if (up) begin
      plain            = {2'd0, base} + {2'd0, step};
      with_accumulator = {2'd0, base} + {2'd0, step} + {11'd0, accumulator, 4'd0};
      beyond           = plain[21];
    end else begin
      plain            = {2'd0, base} - {2'd0, step};
      with_accumulator = {2'd0, base} - {2'd0, step} + {11'd0, accumulator, 4'd0};
      beyond           = plain[22];
    end
    if (beyond)
      return up ? {9'd511, accumulator - 8'd1} : {9'd0, accumulator};
    else if (with_accumulator[21])
      return {9'd511, with_accumulator[11:4]};
    else
      return {with_accumulator[20:12], with_accumulator[11:4]};
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  logic [20:0] kp_gear;
  logic [20:0] ki_gear;
  logic [20:0] both_gear;
  logic [20:0] pi_step;
  logic [1:0]  gear_next;

  // Integrator hold of the 64x gear
  logic        holding;
  logic        first_seen;
  logic        first_early;
  logic        frozen;
  logic [6:0]  held_count;
  logic        first_window;

  // Opening of the 4x gear's first window
  logic        opening;
  logic [3:0]  open_count;
  logic        waiting;

  logic        long_window;
  logic [5:0]  window_cycle;
  logic [5:0]  first_half;
  logic [5:0]  second_half;
  logic [3:0]  run_length;
  logic        run_broken;
  logic        last_early;
  logic [26:0] integ_sum;

  logic [20:0] integ;
  logic [20:0] integ_up;
  logic [20:0] integ_down;
  logic [7:0]  accumulator;
  logic [16:0] pi_up;
  logic [16:0] pi_down;
  logic [16:0] mean_up;
  logic [16:0] mean_down;
  logic [20:0] integ_next;
  logic [16:0] pi_next;
  logic [7:0]  accumulator_next;
  logic [26:0] integ_sum_next;
  logic        second_half_now;
  logic [5:0]  first_half_next;
  logic [5:0]  second_half_next;
  logic [3:0]  run_length_next;
  logic        run_broken_next;
  logic        balanced;
  logic        half_ok_first;
  logic        half_ok_second;

  // Every candidate below comes from registers through one adder, and the
  // decision only selects among them, so early arrives late in the cycle.
  assign integ_up   = add_up(integ, ki_gear);
  assign integ_down = add_down(integ, ki_gear);
  assign pi_up      = dither(integ, pi_step, 1'b1, accumulator);
  assign pi_down    = dither(integ, pi_step, 1'b0, accumulator);
  assign mean_up    = dither(window_mean, kp_gear, 1'b1, accumulator);
  assign mean_down  = dither(window_mean, kp_gear, 1'b0, accumulator);

  // Held integrator: the proportional step alone moves the code
  assign frozen  = holding && gear == 2'd0;
  assign pi_step = frozen ? kp_gear : both_gear;

  // The last 16x steps before the shift carry the phase out to about 40
  // tracking steps, and the gear's first decision can fall on a zero crossing
  // that the swing runs on past. The window therefore opens at the first change
  // of sign from the gear's third decision on. The 4x steps slew the swing in
  // about 10 cycles, and a phase that never turns opens the window after
  // OpenLimit decisions and is left to the run rule.
  assign waiting = opening && active && (open_count < 4'd2 || early == last_early)
                   && open_count != 4'(OpenLimit - 1);

  // Window statistics, with the mean taken over the integrator values held
  // in the window's cycles
  assign long_window      = gear[1];
  assign second_half_now  = long_window ? window_cycle[5] : window_cycle[4];
  assign first_half_next  = first_half + {5'd0, early && !second_half_now};
  assign second_half_next = second_half + {5'd0, early && second_half_now};
  assign integ_sum_next   = integ_sum + {6'd0, integ};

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

  assign window_end = active && !waiting && (long_window ? window_cycle == 6'd63 : window_cycle == 6'd31);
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
  assign shift    = window_end && balanced && !gear_hold && (gear != 2'd3)
                    && !(first_window && !gear[1]);

  // Early means the DCO is fast, so both steps go down
  always_comb begin
    if (!active) begin
      integ_next = integ;
      pi_next    = {integ[20:12], accumulator};
    end else if (shift) begin
      integ_next = window_mean;
      pi_next    = early ? mean_down : mean_up;
    end else begin
      integ_next = frozen ? integ : (early ? integ_down : integ_up);
      pi_next    = early ? pi_down : pi_up;
    end
  end

  assign {code, accumulator_next} = pi_next;
  assign integ_integer = integ[20:12];

  // Gains of the gear in force from this edge: kp falls by 4 and ki by 8 at
  // each shift. They are registered, so a change of KP_TRACK or KI_TRACK
  // reaches the loop one cycle later. KP_TRACK and KI_TRACK are narrow enough
  // that the 64x steps and their sum fit the integrator's 21 bits.
  always_comb begin
    if (load)
      gear_next = preset_gear;
    else if (gear_set)
      gear_next = gear_value;
    else if (shift)
      gear_next = gear + 2'd1;
    else
      gear_next = gear;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_gear   <= 21'd0;
      ki_gear   <= 21'd0;
      both_gear <= 21'd0;
    end else begin
      case (gear_next)
        2'd0: begin
          kp_gear   <= 21'(kp_track) << 6;
          ki_gear   <= 21'(ki_track) << 9;
          both_gear <= (21'(kp_track) << 6) + (21'(ki_track) << 9);
        end
        2'd1: begin
          kp_gear   <= 21'(kp_track) << 4;
          ki_gear   <= 21'(ki_track) << 6;
          both_gear <= (21'(kp_track) << 4) + (21'(ki_track) << 6);
        end
        2'd2: begin
          kp_gear   <= 21'(kp_track) << 2;
          ki_gear   <= 21'(ki_track) << 3;
          both_gear <= (21'(kp_track) << 2) + (21'(ki_track) << 3);
        end
        default: begin
          kp_gear   <= 21'(kp_track);
          ki_gear   <= 21'(ki_track);
          both_gear <= 21'(kp_track) + 21'(ki_track);
        end
      endcase
    end
  end

  // First window of a gear, from a close, a shift or a gear write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      first_window <= 1'b1;
    else if (load || gear_set || shift)
      first_window <= 1'b1;
    else if (window_end)
      first_window <= 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      opening    <= 1'b0;
      open_count <= 4'd0;
    end else if (load || gear_set) begin
      opening    <= 1'b0;
      open_count <= 4'd0;
    end else if (shift) begin
      opening    <= gear == 2'd1;
      open_count <= 4'd0;
    end else if (active && opening) begin
      opening    <= waiting;
      open_count <= open_count + 4'd1;
    end
  end

  // The hold starts at a close and ends at the first decision that differs
  // from the first one taken. A frequency error close to the 64x proportional
  // step leaves the phase almost still and one-sided for hundreds of cycles,
  // so the hold also ends after HoldLimit decisions, which is long enough to
  // slew a 2 ns restart error at a 0.5 ps tracking step.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      holding     <= 1'b0;
      first_seen  <= 1'b0;
      first_early <= 1'b0;
      held_count  <= 7'd0;
    end else if (load) begin
      holding     <= 1'b1;
      first_seen  <= 1'b0;
      held_count  <= 7'd0;
    end else if (active && holding) begin
      first_seen  <= 1'b1;
      held_count  <= held_count + 7'd1;
      if (!first_seen)
        first_early <= early;
      else if (early != first_early || held_count == 7'(HoldLimit - 1))
        holding <= 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ        <= 21'd256 << 12;
      accumulator  <= 8'd0;
      gear         <= 2'd0;
      window_cycle <= 6'd0;
      first_half   <= 6'd0;
      second_half  <= 6'd0;
      run_length   <= 4'd0;
      run_broken   <= 1'b0;
      last_early   <= 1'b0;
      integ_sum    <= 27'd0;
    end else if (load) begin
      accumulator  <= 8'd0;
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
        accumulator <= accumulator_next;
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
      end else if (active && !waiting) begin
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
