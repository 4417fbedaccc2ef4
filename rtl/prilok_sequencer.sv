// Start-up sequencer, loop control and lock detector.
// In normal mode it powers up with the gate-line filter bypassed, finds the band
// by counting fb_clk against ref_clk, measures the fine step at ratio 6, presets
// the integrator to the interpolated code and closes the loop with a divider
// restart, then watches lock and restarts from the band search on a failure.
// Preset and manual modes take their codes from the registers instead.
`timescale 1ns / 1ps

module prilok_sequencer
  import prilok_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  // Registers
  input  logic [1:0]  ratio,
  input  logic [1:0]  mode,
  input  logic [1:0]  mode_next,
  input  logic        power_down_next,
  input  logic        gear_hold,
  input  logic        gain_override,
  input  logic        close,
  input  logic        restart,
  input  logic        ratio_write,
  input  logic        gear_write,
  input  logic [4:0]  preset_band,
  input  logic [8:0]  preset_fine,
  input  logic [11:0] preset_frac,
  input  logic [1:0]  preset_gear,
  input  logic [13:0] kp_track,
  input  logic [9:0]  ki_track,
  input  logic [8:0]  manual_fine,

  // Loop
  input  logic        early,
  input  logic [11:0] edges,
  input  logic [8:0]  integ_integer,
  input  logic [1:0]  gear,
  input  logic        shift,
  input  logic        window_end,
  input  logic [20:0] window_mean,

  output logic [4:0]  band,
  output logic [8:0]  fine_open,
  output logic [1:0]  div_sel,
  output logic        div_rst,
  output logic        filter_bypass,
  output logic        closed,
  output logic        active,
  output logic        filter_load,
  output logic [20:0] filter_preset,
  output logic [1:0]  filter_gear,
  output logic        gear_set,
  output logic [13:0] kp_use,
  output logic [9:0]  ki_use,

  output logic        lock,
  output logic        lol,
  output logic        cal_err,
  output state_t      state,
  output logic        measuring,
  output logic [1:0]  restarts,
  output logic [9:0]  fine_step,
  output logic [3:0]  error_code,
  output logic [11:0] count_last
);

  // Ratio N of a divider code
  function automatic logic [3:0] ratio_value(input logic [1:0] code);
    return 4'd6 + {2'd0, code};
  endfunction

  function automatic logic signed [12:0] distance(input logic signed [12:0] value);
    return value > 13'sd256 ? value - 13'sd256 : 13'sd256 - value;
  endfunction

  // Window and timing
  logic [11:0] timer;
  logic        settling;
  logic [11:0] edges_start;
  logic [11:0] window_count;
  logic [11:0] window_count64;
  logic        long_window;

  // Divider control
  logic [1:0]  div_sel_want;
  logic        div_rst_want;
  logic        div_rst_next;

  // Band search
  logic [2:0]  trial_bit;
  logic [4:0]  result;
  logic [11:0] below_count;
  logic [11:0] above_count;
  logic        have_above;
  logic [11:0] first_count;
  logic        zero_pass;
  logic        short_search;
  logic        short_step;
  logic [4:0]  short_band;
  logic [11:0] short_error;
  logic [11:0] target64;
  logic [11:0] count_over;
  logic [11:0] count_under;
  logic [11:0] miss_above;
  logic [4:0]  trial_band;

  // Calibration and gains
  logic        cal_high;
  logic [11:0] count_low;
  logic [11:0] step_count;
  logic [1:0]  compute_step;
  logic signed [12:0] code;
  logic [13:0] kp_cal;
  logic [9:0]  ki_cal;
  logic        neighbour_tried;
  logic [4:0]  first_band;
  logic [9:0]  first_step;
  logic [8:0]  close_code;
  logic [1:0]  ratio_closed;

  // Dividers
  logic        divide_start;
  logic [19:0] code_dividend;
  logic [13:0] code_divisor;
  logic        divide_done;
  logic [19:0] quotient;
  logic        kp_done;
  logic [19:0] kp_quotient;
  logic        ki_done;
  logic [19:0] ki_quotient;
  logic [12:0] target_count;
  logic signed [12:0] low_offset;
  logic signed [12:0] first_offset;
  logic [11:0] step_now;
  logic [12:0] low_magnitude;
  logic [12:0] first_magnitude;
  logic        all_done;
  logic [13:0] kp_saturated;
  logic [9:0]  ki_saturated;
  logic signed [23:0] low_scaled;
  logic        code_low;
  logic        code_high;
  logic [2:0]  ratio_step;
  logic        code_out;
  logic        deciding;
  logic [11:0] first_low;

  // Loop watch
  logic        arm;
  logic [8:0]  mask_count;
  logic [7:0]  one_sided;
  logic        last_early;
  logic [1:0]  track_windows;
  logic [20:0] mean_previous;
  logic [11:0] edges_window;
  logic [11:0] edges_previous;
  logic [11:0] expected_edges;
  logic [1:0]  failures;
  logic        close_event;
  logic        guard_hit;
  logic        masked;
  logic [11:0] lock_edges;
  logic [11:0] drift;
  logic [21:0] mean_difference;
  logic        lock_now;
  logic [6:0]  lock_run;
  logic        long_run;
  logic        long_run_previous;
  logic        run_early;
  logic [6:0]  lock_run_next;
  logic        run_too_long;
  logic        lost;

  assign target64 = {4'd0, ratio_value(ratio), 4'd0};

  // Count of the window now ending, scaled to 64 cycles
  assign window_count   = edges - edges_start;
  assign window_count64 = long_window ? window_count : {window_count[10:0], 1'b0};

  assign trial_band = result | (5'd1 << trial_bit);

  assign count_over  = window_count64 - target64;
  assign count_under = target64 - window_count64;
  assign miss_above = above_count - target64;

  assign measuring = state == StateSearch || state == StateCalibrate || state == StateCompute
                     || state == StateClose || state == StateRatioChange;

  assign active = closed && arm;

  // Fine guard, integrator within 8 LSB of either end
  assign guard_hit = integ_integer < 9'(GuardCodes) || integ_integer > 9'(511 - GuardCodes);

  // Lock rule terms
  assign lock_edges      = edges - edges_previous;
  assign mean_difference = window_mean >= mean_previous ? {1'b0, window_mean - mean_previous}
                                                        : {1'b0, mean_previous - window_mean};
  assign lock_now = window_end && gear == 2'd3 && track_windows != 2'd0
                    && mean_difference < 22'(LockLimit)
                    && (lock_edges >= 12'd255 && lock_edges <= 12'd257)
                    && !long_run && !run_too_long && !long_run_previous;

  // A loop that slips cycles slowly keeps its count and integrator mean
  // steady over two windows, but its decisions come in runs of half the
  // slip period, so a long run in either window also holds lock off.
  assign lock_run_next = !active ? 7'd0
                       : (early != run_early || lock_run == 7'd0) ? 7'd1
                       : (lock_run == 7'd127 ? lock_run : lock_run + 7'd1);
  assign run_too_long  = lock_run_next >= 7'(LockRunLimit);

  // Loss of lock while locked. A locked loop's count stays within one edge of
  // the expected count, so two edges off is already half an fb_clk period of
  // slip, which a 5 MHz step reaches in about 90 cycles.
  assign masked = mask_count != 9'd0;
  assign drift  = edges - expected_edges;
  assign lost   = lock && !masked
                  && ((drift[11] ? (drift < 12'hfff) : (drift > 12'd1))
                      || one_sided == 8'(OneSidedLimit - 2) && early == last_early);

  // Failures since the last lock
  assign restarts = failures;


  // The divider ratio moves only while div_rst is high from the edge before.
  // Every close restarts the divider for at least one cycle, and a restart,
  // power-down or mode change holds it from the edge that takes the write.
  assign div_rst_next = div_rst_want || close_event || (div_sel != div_sel_want)
                        || restart || power_down_next || mode_next != mode;

  always_comb begin
    div_sel_want = ratio;
    div_rst_want = 1'b1;
    case (state)
      StatePowerUp: begin
        div_sel_want = Ratio8;
        div_rst_want = timer >= 12'(SettleCycles);
      end
      StateSearch: begin
        div_sel_want = Ratio8;
        div_rst_want = 1'b0;
      end
      StateCalibrate: begin
        div_sel_want = Ratio6;
        div_rst_want = 1'b0;
      end
      StateAcquire, StateLocked, StatePresetClosed, StateManual:
        div_rst_want = 1'b0;
      default: ;
    endcase
  end

  // Three dividers give the code and both gains at once
  prilok_divider u_code_divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (code_dividend),
    .divisor  (code_divisor),
    .done     (divide_done),
    .quotient (quotient)
  );

  prilok_divider u_kp_divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (20'(kp_time(ratio) * ratio_value(ratio))),
    .divisor  (14'(step_count)),
    .done     (kp_done),
    .quotient (kp_quotient)
  );

  prilok_divider u_ki_divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (20'(ki_time(ratio) * ratio_value(ratio))),
    .divisor  (14'(10 * step_count)),
    .done     (ki_done),
    .quotient (ki_quotient)
  );

  // Interpolation terms: the count at fine 32 against the target, and the
  // code's place against the middle half, tested without a division
  assign target_count  = 13'(64 * ratio_value(ratio));
  assign low_offset    = $signed(target_count) - $signed(13'(3 * count_low));
  assign first_offset  = $signed(target_count) - $signed(13'(3 * first_low));
  assign low_magnitude   = low_offset < 0 ? 13'(-low_offset) : 13'(low_offset);
  assign first_magnitude = first_offset < 0 ? 13'(-first_offset) : 13'(first_offset);
  assign step_now      = window_count - count_low;
  assign low_scaled    = 24'(448) * 24'(low_offset);
  assign code_low      = low_scaled < $signed(24'(3 * (CodeLow - 32)) * $signed({12'd0, step_count}));
  assign code_high     = low_scaled > $signed(24'(3 * (CodeHigh - 32)) * $signed({12'd0, step_count}));
  assign ratio_step    = ratio >= ratio_closed ? 3'(ratio - ratio_closed) : 3'(ratio_closed - ratio);

  assign all_done     = divide_done && kp_done && ki_done;
  // Held at the top only for a KpTime or KiTime beyond the limits in prilok_pkg
  assign kp_saturated = kp_quotient[19:KpWidth] != '0 ? '1 : kp_quotient[KpWidth-1:0];
  assign ki_saturated = ki_quotient[19:KiWidth] != '0 ? '1 : ki_quotient[KiWidth-1:0];

  always_comb begin
    if (state == StateRatioChange) begin
      code_dividend = 20'(28672 * ratio_step);
      code_divisor  = 14'(3 * fine_step);
    end else if (compute_step == 2'd1) begin
      code_dividend = 20'(448 * first_magnitude);
      code_divisor  = 14'(3 * first_step);
    end else begin
      code_dividend = 20'(448 * low_magnitude);
      code_divisor  = 14'(3 * step_count);
    end
  end

  // Close request of this cycle, from the register port or the sequencer
  always_comb begin
    close_event   = 1'b0;
    filter_preset = {close_code, 12'd0};
    if (!power_down_next && close) begin
      close_event   = 1'b1;
      filter_preset = {preset_fine, preset_frac};
    end else if (state == StateClose && timer == 12'd0 && !power_down_next && !restart
                 && mode_next == ModeNormal) begin
      close_event = 1'b1;
    end
  end
  assign filter_load = close_event;
  assign filter_gear = preset_gear;
  assign gear_set    = closed && gear_hold && gear_write && !close_event;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= StatePowerUp;
      timer           <= 12'(PowerUpCycles - 1);
      settling        <= 1'b0;
      long_window     <= 1'b0;
      edges_start     <= 12'd0;
      count_last      <= 12'd0;
      band            <= 5'd16;
      fine_open       <= 9'd256;
      div_sel         <= Ratio8;
      div_rst         <= 1'b1;
      filter_bypass   <= 1'b1;
      closed          <= 1'b0;
      arm             <= 1'b0;
      trial_bit       <= 3'd4;
      result          <= 5'd0;
      below_count     <= 12'd0;
      above_count     <= 12'd0;
      have_above      <= 1'b0;
      first_count     <= 12'd0;
      zero_pass       <= 1'b0;
      short_search    <= 1'b0;
      short_step      <= 1'b0;
      short_band      <= 5'd0;
      short_error     <= 12'd0;
      cal_high        <= 1'b0;
      count_low       <= 12'd0;
      step_count      <= 12'd0;
      fine_step       <= 10'd0;
      compute_step    <= 2'd0;
      code_out        <= 1'b0;
      deciding        <= 1'b0;
      first_low       <= 12'd0;
      code            <= 13'sd256;
      kp_cal          <= '0;
      ki_cal          <= '0;
      neighbour_tried <= 1'b0;
      first_band      <= 5'd0;
      first_step      <= 10'd0;
      close_code      <= 9'd256;
      ratio_closed    <= Ratio8;
      divide_start    <= 1'b0;
      kp_use          <= '0;
      ki_use          <= '0;
      mask_count      <= 9'd0;
      one_sided       <= 8'd0;
      lock_run        <= 7'd0;
      long_run        <= 1'b0;
      long_run_previous <= 1'b0;
      run_early       <= 1'b0;
      last_early      <= 1'b0;
      track_windows   <= 2'd0;
      mean_previous   <= 21'd0;
      edges_window    <= 12'd0;
      edges_previous  <= 12'd0;
      expected_edges  <= 12'd0;
      lock            <= 1'b0;
      lol             <= 1'b0;
      cal_err         <= 1'b0;
      error_code      <= ErrorNone;
      failures        <= 2'd0;
    end else begin
      divide_start <= 1'b0;

      // Gains in use
      kp_use <= (mode == ModeNormal && !gain_override) ? kp_cal : kp_track;
      ki_use <= (mode == ModeNormal && !gain_override) ? ki_cal : ki_track;

      // Divider outputs
      div_rst <= div_rst_next;
      if (div_rst && div_rst_next)
        div_sel <= div_sel_want;

      // Filter arms one cycle after the divider's release, so the first
      // decision it takes is the one made a full cycle after the release.
      arm <= closed && !div_rst && !close_event;

      // Loss-of-lock mask after a shift, a gear write or a close
      if (close_event || shift || gear_set)
        mask_count <= 9'(MaskCycles);
      else if (masked)
        mask_count <= mask_count - 9'd1;

      // Run of one-sided decisions
      if (!active || masked || close_event) begin
        one_sided <= 8'd0;
      end else begin
        last_early <= early;
        if (early != last_early)
          one_sided <= 8'd0;
        else if (one_sided != 8'hff)
          one_sided <= one_sided + 8'd1;
      end

      // Runs of equal decisions in the lock windows
      lock_run <= lock_run_next;
      if (active)
        run_early <= early;
      if (close_event || shift || gear_set) begin
        long_run          <= 1'b0;
        long_run_previous <= 1'b0;
      end else if (window_end) begin
        long_run_previous <= long_run || run_too_long;
        long_run          <= run_too_long;
      end else if (run_too_long) begin
        long_run <= 1'b1;
      end

      // Lock windows in the tracking gear
      expected_edges <= expected_edges + 12'd2;
      if (close_event || shift || gear_set) begin
        track_windows <= 2'd0;
        edges_window  <= edges;
      end else if (window_end) begin
        count_last     <= edges - edges_window;
        edges_window   <= edges;
        edges_previous <= edges_window;
        mean_previous  <= window_mean;
        if (gear == 2'd3 && track_windows != 2'd2)
          track_windows <= track_windows + 2'd1;
        if (lock_now && !lock) begin
          lock           <= 1'b1;
          failures       <= 2'd0;
          lol            <= 1'b0;
          expected_edges <= edges + 12'd2;
        end
      end

      // Mode, power and restart requests
      if (power_down_next) begin
        state         <= StateOff;
        closed        <= 1'b0;
        filter_bypass <= 1'b1;
        lock          <= 1'b0;
        band          <= 5'd16;
        fine_open     <= 9'd256;
      end else if (close_event && state != StateClose) begin
        state         <= StatePresetClosed;
        closed        <= 1'b1;
        filter_bypass <= 1'b0;
        lock          <= 1'b0;
        lol           <= 1'b0;
        band          <= preset_band;
      end else if (restart || state == StateOff || mode_next != mode) begin
        closed        <= 1'b0;
        filter_bypass <= 1'b1;
        lock          <= 1'b0;
        lol           <= 1'b0;
        cal_err       <= 1'b0;
        error_code    <= ErrorNone;
        failures      <= 2'd0;
        fine_step     <= 10'd0;
        neighbour_tried <= 1'b0;
        short_search  <= 1'b0;
        case (mode_next)
          ModePreset: begin
            state     <= StatePreset;
            band      <= preset_band;
            fine_open <= preset_fine;
          end
          ModeManual: begin
            state     <= StateManual;
            band      <= preset_band;
            fine_open <= manual_fine;
            timer     <= 12'd0;
            settling  <= 1'b0;
          end
          default: begin
            state     <= StatePowerUp;
            band      <= 5'd16;
            fine_open <= 9'd256;
            timer     <= 12'(PowerUpCycles - 1);
            settling  <= 1'b0;
          end
        endcase
      end else begin
        if (timer != 12'd0 && !(settling && div_rst) && !(state == StateAcquire && gear_hold))
          timer <= timer - 12'd1;

        case (state)

          // Bias and ring settle with the filter bypassed. The divider runs for
          // the last few cycles at band 16, so the first search window opens at once.
          StatePowerUp: begin
            if (timer == 12'd0) begin
              state        <= StateSearch;
              trial_bit    <= 3'd4;
              result       <= 5'd0;
              have_above   <= 1'b0;
              zero_pass    <= 1'b0;
              short_search <= 1'b0;
              band         <= 5'd16;
              settling     <= 1'b0;
              edges_start  <= edges;
              long_window  <= 1'b0;
              timer        <= 12'd31;
            end
          end

          // Binary search over the band bits, or two windows after a ratio change
          StateSearch: begin
            fine_open <= 9'd256;
            if (timer == 12'd0 && settling) begin
              settling    <= 1'b0;
              edges_start <= edges;
              long_window <= short_search || zero_pass || trial_bit < 3'd2;
              timer       <= (short_search || zero_pass || trial_bit < 3'd2) ? 12'd63 : 12'd31;
            end else if (timer == 12'd0) begin
              count_last <= window_count;
              settling   <= 1'b1;
              timer      <= 12'(SettleCycles - 1);
              if (short_search) begin
                // Keep the nearer of the predicted band and its neighbour
                if (!short_step) begin
                  short_step  <= 1'b1;
                  short_band  <= band;
                  short_error <= window_count64 >= target64 ? window_count64 - target64
                                                            : target64 - window_count64;
                  if (window_count64 < target64)
                    band <= band == 5'd31 ? 5'd30 : band + 5'd1;
                  else
                    band <= band == 5'd0 ? 5'd1 : band - 5'd1;
                end else begin
                  if ((window_count64 >= target64 ? window_count64 - target64
                                                  : target64 - window_count64) >= short_error)
                    band <= short_band;
                  state        <= StateCalibrate;
                  cal_high     <= 1'b0;
                  short_search <= 1'b0;
                end
              end else if (zero_pass) begin
                // Band 0 was never a trial, so it is measured on its own
                if (window_count64 < target64) begin
                  band <= (have_above && miss_above < target64 - window_count64) ? 5'd1 : 5'd0;
                  state    <= StateCalibrate;
                  cal_high <= 1'b0;
                end else if ({count_over, 5'd0} > {5'd0, first_count - window_count64}) begin
                  state      <= StateStopped;
                  cal_err    <= 1'b1;
                  error_code <= ErrorBandEnd;
                  band       <= 5'd0;
                end else begin
                  band     <= 5'd0;
                  state    <= StateCalibrate;
                  cal_high <= 1'b0;
                end
              end else begin
                if (trial_bit == 3'd4)
                  first_count <= window_count64;
                if (window_count64 < target64) begin
                  result      <= trial_band;
                  below_count <= window_count64;
                end else begin
                  above_count <= window_count64;
                  have_above  <= 1'b1;
                end
                if (trial_bit != 3'd0) begin
                  trial_bit <= trial_bit - 3'd1;
                  band      <= (window_count64 < target64 ? trial_band : result)
                               | (5'd1 << (trial_bit - 3'd1));
                end else if (window_count64 < target64 && trial_band == 5'd31) begin
                  // Top band and still below the target by more than half
                  // the mean band step from band 16
                  if ({count_under, 5'd0} - {4'd0, count_under, 1'b0} > {5'd0, window_count64 - first_count}) begin
                    state      <= StateStopped;
                    cal_err    <= 1'b1;
                    error_code <= ErrorBandEnd;
                  end else begin
                    state    <= StateCalibrate;
                    cal_high <= 1'b0;
                  end
                  band <= 5'd31;
                end else if (window_count64 >= target64 && result == 5'd0) begin
                  zero_pass <= 1'b1;
                  band      <= 5'd0;
                end else begin
                  // Nearer of the last band below and the first above
                  logic [4:0]  below_band;
                  logic [11:0] last_below;
                  logic [11:0] last_above;
                  below_band = window_count64 < target64 ? trial_band : result;
                  last_below = window_count64 < target64 ? window_count64 : below_count;
                  last_above = window_count64 < target64 ? above_count : window_count64;
                  band     <= (last_above - target64 < target64 - last_below) ? below_band + 5'd1
                                                                              : below_band;
                  state    <= StateCalibrate;
                  cal_high <= 1'b0;
                end
              end
            end
          end

          // Counts at ratio 6 at fine 32 and 480
          StateCalibrate: begin
            fine_open <= cal_high ? 9'd480 : 9'd32;
            if (timer == 12'd0 && settling) begin
              settling    <= 1'b0;
              edges_start <= edges;
              long_window <= 1'b1;
              timer       <= 12'd63;
            end else if (timer == 12'd0) begin
              count_last <= window_count;
              settling   <= 1'b1;
              timer      <= 12'(SettleCycles - 1);
              cal_high   <= !cal_high;
              if (!cal_high) begin
                count_low <= window_count;
              end else if (window_count < count_low + 12'(StepLow) || step_now > 12'd1023) begin
                state      <= StateStopped;
                cal_err    <= 1'b1;
                error_code <= ErrorStep;
              end else begin
                step_count <= step_now;
                deciding   <= 1'b1;
              end
            end else if (deciding) begin
              // The code's place against the middle half, from the registered counts
              deciding <= 1'b0;
              if (!neighbour_tried && (code_low && band != 5'd0 || code_high && band != 5'd31)) begin
                neighbour_tried <= 1'b1;
                first_band      <= band;
                first_low       <= count_low;
                first_step      <= step_count[9:0];
                band            <= code_low ? band - 5'd1 : band + 5'd1;
                timer           <= 12'(SettleCycles - 1);
              end else begin
                code_out     <= code_low || code_high;
                state        <= StateCompute;
                compute_step <= 2'd0;
                divide_start <= 1'b1;
              end
            end
          end

          // Interpolated code and gains
          StateCompute: begin
            if (all_done) begin
              case (compute_step)
                2'd0: begin
                  code   <= quotient > 20'd1023 ? (low_offset < 0 ? -13'sd1024 : 13'sd1024)
                          : low_offset < 0 ? 13'sd32 - $signed({1'b0, quotient[11:0]})
                                           : 13'sd32 + $signed({1'b0, quotient[11:0]});
                  kp_cal <= kp_saturated;
                  ki_cal <= ki_saturated;
                  if (neighbour_tried && code_out) begin
                    // Both bands outside the middle half: the first band's
                    // code is worked out to keep whichever is nearer mid-code
                    compute_step <= 2'd1;
                    divide_start <= 1'b1;
                  end else begin
                    compute_step <= 2'd3;
                  end
                end
                2'd1: begin
                  logic signed [12:0] first_code;
                  first_code = quotient > 20'd1023 ? (first_offset < 0 ? -13'sd1024 : 13'sd1024)
                               : first_offset < 0 ? 13'sd32 - $signed({1'b0, quotient[11:0]})
                                                  : 13'sd32 + $signed({1'b0, quotient[11:0]});
                  if (distance(first_code) < distance(code)) begin
                    code         <= first_code;
                    band         <= first_band;
                    count_low    <= first_low;
                    step_count   <= {2'd0, first_step};
                    compute_step <= 2'd2;
                    divide_start <= 1'b1;
                  end else begin
                    compute_step <= 2'd3;
                  end
                end
                default: begin
                  kp_cal       <= kp_saturated;
                  ki_cal       <= ki_saturated;
                  compute_step <= 2'd3;
                end
              endcase
            end
            if (compute_step == 2'd3) begin
              compute_step    <= 2'd0;
              neighbour_tried <= 1'b0;
              fine_step       <= step_count[9:0];
              state           <= StateClose;
              settling        <= 1'b0;
              timer           <= 12'(SettleCycles - 1);
              if (code < 13'sd16)
                close_code <= 9'd16;
              else if (code > 13'sd495)
                close_code <= 9'd495;
              else
                close_code <= 9'(code);
            end
          end

          // Preset code settles with the divider held at ratio N
          StateClose: begin
            fine_open <= close_code;
            if (close_event) begin
              state         <= StateAcquire;
              closed        <= 1'b1;
              filter_bypass <= 1'b0;
              ratio_closed  <= ratio;
              timer         <= 12'(AcquireLimit - 1);
            end
          end

          // Gears, then lock
          StateAcquire, StateLocked, StatePresetClosed: begin
            fine_open <= integ_integer;
            if (ratio_write) begin
              closed        <= 1'b0;
              filter_bypass <= 1'b1;
              lock          <= 1'b0;
              if (state == StatePresetClosed) begin
                state     <= StatePreset;
                fine_open <= preset_fine;
              end else begin
                state        <= StateRatioChange;
                divide_start <= 1'b1;
              end
            end else if (guard_hit || lost || state == StateAcquire && timer == 12'd0) begin
              lock <= 1'b0;
              lol  <= 1'b1;
              if (state != StatePresetClosed) begin
                // Back to the band search. Failures are counted until the next
                // lock, so two bands that fail in turn cannot restart forever.
                closed        <= 1'b0;
                filter_bypass <= 1'b1;
                if (failures == 2'd2) begin
                  failures   <= 2'd3;
                  state      <= StateStopped;
                  cal_err    <= 1'b1;
                  error_code <= ErrorExhausted;
                end else begin
                  failures     <= failures + 2'd1;
                  state        <= StateSearch;
                  trial_bit    <= 3'd4;
                  result       <= 5'd0;
                  have_above   <= 1'b0;
                  zero_pass    <= 1'b0;
                  short_search <= 1'b0;
                  band         <= 5'd16;
                  settling     <= 1'b1;
                  timer        <= 12'(SettleCycles - 1);
                end
              end
            end else if (state == StateAcquire && window_end && lock_now) begin
              state <= StateLocked;
            end
          end

          // Band predicted from the locked band and the ratio
          StateRatioChange: begin
            if (divide_done) begin
              // A band step is a third of the fine range, 512 / 3 codes
              logic signed [15:0] offset;
              logic signed [15:0] predicted;
              offset = (ratio >= ratio_closed ? $signed({3'b0, quotient[12:0]})
                                              : -$signed({3'b0, quotient[12:0]}))
                       + $signed({7'd0, integ_integer}) - 16'sd256;
              predicted = $signed({11'd0, band}) + ((16'sd3 * offset + 16'sd256) >>> 9);
              if (predicted < 16'sd0)
                band <= 5'd0;
              else if (predicted > 16'sd31)
                band <= 5'd31;
              else
                band <= 5'(predicted);
              state        <= StateSearch;
              short_search <= 1'b1;
              short_step   <= 1'b0;
              settling     <= 1'b1;
              timer        <= 12'(SettleCycles - 1);
            end
          end

          StatePreset: begin
            band      <= preset_band;
            fine_open <= preset_fine;
          end

          // A 64-cycle count runs for the record
          StateManual: begin
            band      <= preset_band;
            fine_open <= manual_fine;
            if (timer == 12'd0) begin
              if (settling)
                count_last <= window_count;
              settling    <= 1'b1;
              edges_start <= edges;
              timer       <= 12'd63;
            end
          end

          // Calibration failed, fine held at mid-code
          StateStopped: fine_open <= 9'd256;

          default: ;
        endcase
      end
    end
  end

endmodule
