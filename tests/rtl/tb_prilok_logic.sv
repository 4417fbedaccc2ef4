// Unit testbench of prilok_logic around a behavioural DCO, divider and detector
`timescale 1ns / 1ps

module tb_prilok_logic;

  logic        clk = 1'b0;
  logic        rst_n;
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

  always #5 clk = ~clk;

  // Results
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("pass  %s", what);
    end else begin
      failed++;
      $display("FAIL  %s", what);
    end
  endtask

  // Register access, one write a cycle, taken at the rising edge
  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    @(negedge clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
    reg_addr  = 4'd8;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [15:0] data);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  function automatic logic [15:0] ctrl_word(input int ratio, input int mode, input bit close,
                                            input bit power_down, input bit hold = 1'b0,
                                            input bit override = 1'b0, input bit restart = 1'b0);
    return 16'((restart << 8) | (override << 7) | (hold << 6) | (power_down << 5)
               | (close << 4) | (mode << 2) | ratio);
  endfunction

  // Behavioural DCO and divider. The divided phase theta counts fb_clk cycles
  // and is advanced exactly at every ref_clk edge from the code of the cycle
  // before, and the fb_clk edges of the next cycle are scheduled from it.
  real dco_base = 0.1856;      // GHz at band 0, fine 0
  real dco_band = 0.0256;      // GHz a band
  real dco_fine = 0.00015;     // GHz a fine code
  real restart_ns = 1.0;       // divider release to first fb_clk rise
  real jitter_ps = 0.0;        // detector input jitter, rms
  bit  model_on = 1'b1;
  bit  early_forced = 1'b0;
  bit  early_value = 1'b0;
  bit  pattern_on = 1'b0;
  bit  pattern[64];
  bit  opening_still = 1'b0;
  real theta = 0.0;
  real fb_ghz = 0.1;
  real duty = 0.5;
  real phase_ps = 0.0;
  bit  held = 1'b1;
  int  seed = 1;

  function automatic real dco_ghz(input int band_code, input int fine_code);
    return dco_base + dco_band * band_code + dco_fine * fine_code;
  endfunction

  function automatic real gauss();
    real u1;
    real u2;
    u1 = (real'($unsigned($random(seed)) % 1000000) + 0.5) / 1000000.0;
    u2 = (real'($unsigned($random(seed)) % 1000000) + 0.5) / 1000000.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307 * u2);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real fraction(input real value);
    return value - $floor(value);
  endfunction

  always @(posedge clk) begin
    real noisy;
    real first;
    int  ratio;
    bit  decision;

    // Phase at this edge, from the frequency of the cycle that ended
    if (!held)
      theta = theta + fb_ghz * 10.0;
    phase_ps = -(theta - $floor(theta + 0.5)) / fb_ghz * 1000.0;

    // Detector: early when fb_clk is high at the reference edge
    noisy = theta + (jitter_ps > 0.0 ? gauss() * jitter_ps * 1.0e-3 * fb_ghz : 0.0);
    decision = !held && theta > -1.0e-9 && fraction(noisy) < duty;
    if (pattern_on)
      ;
    else if (early_forced)
      early <= #0.1 early_value;
    else if (model_on)
      early <= #0.1 decision;

    // Codes of the next cycle
    #0.01;
    // Patterns follow the window, and alternate while the 4x window waits to open
    if (pattern_on)
      early = dut.u_filter.opening ? dut.u_filter.open_count[0] && !opening_still
                                   : pattern[dut.u_filter.window_cycle];
    ratio  = 6 + int'(div_sel);
    duty   = (ratio == 7) ? 3.0 / 7.0 : 0.5;
    fb_ghz = dco_ghz(band, fine) / ratio;
    if (div_rst || pd) begin
      held   = 1'b1;
      theta  = 0.0;
      fb_clk = 1'b0;
    end else begin
      if (held)
        theta = -restart_ns * fb_ghz;
      held = 1'b0;
      theta = theta + 0.01 * fb_ghz;
      for (int index = $rtoi($floor(theta)) + 1; index <= $rtoi($floor(theta + fb_ghz * 10.0)) + 1; index++) begin
        first = (real'(index) - theta) / fb_ghz;
        if (first >= 0.0 && first < 10.0)
          fb_clk <= #(first) 1'b1;
        first = (real'(index - 1) + duty - theta) / fb_ghz;
        if (first >= 0.0 && first < 10.0)
          fb_clk <= #(first) 1'b0;
      end
      theta = theta - 0.01 * fb_ghz;
    end
  end

  // Divider of the gain arithmetic, driven by the sweep below
  logic        gain_start = 1'b0;
  logic [19:0] gain_dividend = 20'd0;
  logic [13:0] gain_divisor = 14'd1;
  logic        gain_done;
  logic [19:0] gain_quotient;

  prilok_divider u_gain_divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (gain_start),
    .dividend (gain_dividend),
    .divisor  (gain_divisor),
    .done     (gain_done),
    .quotient (gain_quotient)
  );

  task automatic divide(input int dividend, input int divisor, output int quotient);
    @(negedge clk);
    gain_dividend = 20'(dividend);
    gain_divisor  = 14'(divisor);
    gain_start    = 1'b1;
    @(negedge clk);
    gain_start    = 1'b0;
    while (!gain_done)
      @(negedge clk);
    quotient = int'(gain_quotient);
  endtask

  // Reference filter, written from the arithmetic rather than the RTL
  longint ref_integ = 0;
  longint ref_sum = 0;
  int     ref_gear = 0;
  int     ref_cycle = 0;
  int     ref_halves[2];
  int     ref_run = 0;
  bit     ref_long_run = 1'b0;
  bit     ref_last = 1'b0;
  int     ref_acc = 0;
  int     ref_fine = 0;
  bit     ref_valid = 1'b0;
  int     ref_cycles = 0;
  int     ref_mismatches = 0;
  bit     ref_hold = 1'b0;
  bit     ref_first_seen = 1'b0;
  bit     ref_first = 1'b0;
  int     ref_held = 0;
  bit     ref_first_window = 1'b1;
  bit     ref_opening = 1'b0;
  int     ref_open_count = 0;
  longint top_value = (longint'(1) << 21) - 1;

  function automatic longint clamp(input longint value);
    if (value < 0)
      return 0;
    if (value > top_value)
      return top_value;
    return value;
  endfunction

  always @(posedge clk) begin
    longint step;
    longint pi;
    longint kp;
    longint ki;
    int     e;
    int     carry;
    int     length;
    int     slack;
    bit     shifted;
    bit     balanced;
    bit     waiting;
    if (dut.filter_load) begin
      ref_integ = dut.filter_preset;
      ref_gear  = dut.u_regs.preset_gear;
      ref_cycle = 0;
      ref_halves = '{0, 0};
      ref_run   = 0;
      ref_long_run = 1'b0;
      ref_sum   = 0;
      ref_acc   = 0;
      ref_fine  = int'(dut.filter_preset >> 12);
      ref_valid = 1'b1;
      ref_hold  = 1'b1;
      ref_first_seen = 1'b0;
      ref_held  = 0;
      ref_first_window = 1'b1;
      ref_opening = 1'b0;
    end else if (dut.active) begin
      e  = early ? -1 : 1;
      kp = longint'(dut.kp_use) * (4 ** (3 - ref_gear));
      ki = longint'(dut.ki_use) * (8 ** (3 - ref_gear));
      step = (ref_hold && ref_gear == 0) ? ref_integ : clamp(ref_integ + e * ki);
      if (ref_hold) begin
        if (!ref_first_seen)
          ref_first = early;
        else if (early != ref_first || ref_held == 63)
          ref_hold = 1'b0;
        ref_first_seen = 1'b1;
        ref_held++;
      end
      length = ref_gear >= 2 ? 64 : 32;
      slack  = ref_gear >= 2 ? 5 : 3;
      shifted = 1'b0;
      waiting = ref_opening && (ref_open_count < 2 || early == ref_last) && ref_open_count != 15;
      ref_opening = waiting;
      ref_open_count++;
      ref_run = (ref_run == 0 || early != ref_last) ? 1 : ref_run + 1;
      ref_last = early;
      if (!waiting) begin
        ref_sum += ref_integ;
        ref_halves[ref_cycle >= length / 2] += early;
        if (ref_run > 8)
          ref_long_run = 1'b1;
      end
      if (!waiting && ref_cycle == length - 1 && !dut.gear_set) begin
        balanced = !ref_long_run;
        foreach (ref_halves[half])
          balanced &= (ref_halves[half] >= length / 4 - slack && ref_halves[half] <= length / 4 + slack);
        if (balanced && ref_gear < 3 && !dut.gear_hold && !(ref_first_window && ref_gear < 2)) begin
          step    = ref_sum / length;
          shifted = 1'b1;
        end
        ref_first_window = shifted;
        ref_sum = 0;
        ref_halves = '{0, 0};
        ref_long_run = 1'b0;
        ref_cycle = 0;
      end else if (!waiting) begin
        ref_cycle++;
      end
      pi = clamp(step + e * kp);
      ref_acc += int'((pi % 4096) / 16);
      carry    = ref_acc / 256;
      ref_acc  = ref_acc % 256;
      ref_fine = int'(pi / 4096) + carry;
      if (ref_fine > 511)
        ref_fine = 511;
      ref_integ = step;
      if (shifted) begin
        ref_opening    = ref_gear == 1;
        ref_open_count = 0;
        ref_gear++;
      end
    end
    if (dut.gear_set && !dut.filter_load) begin
      ref_gear  = reg_wdata[1:0];
      ref_first_window = 1'b1;
      ref_opening = 1'b0;
      ref_cycle = 0;
      ref_halves = '{0, 0};
      ref_run   = 0;
      ref_long_run = 1'b0;
      ref_sum   = 0;
    end
    if (!dut.closed && !dut.filter_load)
      ref_valid = 1'b0;
  end

  always @(negedge clk) begin
    if (ref_valid && dut.closed) begin
      ref_cycles++;
      if (ref_integ != longint'(dut.u_filter.integ) || ref_gear != int'(dut.u_filter.gear)
          || ref_fine != int'(fine)) begin
        if (ref_mismatches < 5)
          $display("      mismatch at %0t: integ %0d/%0d gear %0d/%0d fine %0d/%0d", $time,
                   dut.u_filter.integ, ref_integ, dut.u_filter.gear, ref_gear, fine, ref_fine);
        ref_mismatches++;
      end
    end
  end

  // Shifts and the phase over the window that ended in each
  real    phase_history[64];
  int     history_index = 0;
  int     shift_count = 0;
  int     shift_cycle[4];
  real    shift_amplitude[4];
  longint shift_mean[4];
  bit     shift_mean_ok = 1'b1;
  logic [1:0] gear_seen = 2'd0;
  int     closed_cycles = 0;
  bit     trace_on = 1'b0;
  bit     lol_seen = 1'b0;

  always @(posedge clk)
    if (dut.filter_load)
      lol_seen = 1'b0;
    else if (lol)
      lol_seen = 1'b1;

  always @(posedge clk) begin
    real amplitude;
    int  length;
    bit  shift_seen;
    shift_seen = dut.shift;
    #0.02;
    if (trace_on && dut.closed)
      $display("      trace %0d phase %.1f early %b fine %0d gear %0d integ %.3f", closed_cycles,
               phase_ps, early, fine, dut.u_filter.gear, real'(dut.u_filter.integ) / 4096.0);
    if (dut.filter_load) begin
      closed_cycles = 0;
      shift_count = 0;
    end
    if (dut.closed) begin
      closed_cycles++;
      phase_history[history_index] = phase_ps;
      history_index = (history_index + 1) % 64;
    end else begin
      closed_cycles = 0;
    end
    if (shift_seen) begin
      length = gear_seen >= 2 ? 64 : 32;
      amplitude = 0.0;
      for (int back = 2; back <= length + 1; back++)
        if (magnitude(phase_history[(history_index - back + 128) % 64]) > amplitude)
          amplitude = magnitude(phase_history[(history_index - back + 128) % 64]);
      if (shift_count < 4) begin
        shift_cycle[shift_count] = closed_cycles;
        shift_amplitude[shift_count] = amplitude;
      end
      shift_count++;
    end
    gear_seen = dut.u_filter.gear;
  end


  // Sequencer phases since the last reset release
  int         cycle_count = 0;
  int         slowest = 0;
  int         state_entry[16];
  int         tracking_cycle = -1;
  int         lock_cycle = -1;
  int         bypass_errors = 0;
  int         power_up_cycles = 0;
  int         rst_errors = 0;
  bit         trace_states = 1'b0;
  logic [3:0] state_seen = 4'hf;
  logic       div_rst_before = 1'b1;
  logic [1:0] div_sel_before = 2'd2;

  always @(posedge clk) begin
    #0.03;
    if (!rst_n) begin
      cycle_count = 0;
      power_up_cycles = 0;
      foreach (state_entry[index])
        state_entry[index] = -1;
      tracking_cycle = -1;
      lock_cycle = -1;
      state_seen = 4'hf;
    end else begin
      cycle_count++;
      if (dut.state != state_seen) begin
        if (state_entry[dut.state] < 0)
          state_entry[dut.state] = cycle_count;
        if (trace_states)
          $display("      cycle %0d state %0d band %0d fine %0d", cycle_count, dut.state, band, fine);
        state_seen = dut.state;
        if (dut.state == 4'd5)
          tracking_cycle = -1;
      end
      if (dut.state == 4'd1 && dut.rst_sync_n && filter_bypass)
        power_up_cycles++;
      if (dut.closed && dut.u_filter.gear == 2'd3 && tracking_cycle < 0)
        tracking_cycle = cycle_count;
      if (lock && lock_cycle < 0)
        lock_cycle = cycle_count;

      // Bypass high until the loop closes, and the ratio moves only under div_rst
      if (filter_bypass == dut.closed)
        bypass_errors++;
      if (div_sel != div_sel_before && !(div_rst && div_rst_before))
        rst_errors++;
    end
    div_rst_before = div_rst;
    div_sel_before = div_sel;
  end

  // Reset and apply
  task automatic reset_dut();
    rst_n = 1'b0;
    early_forced = 1'b0;
    pattern_on = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  task automatic close_loop(input int preset_band, input int preset_fine, input int preset_frac,
                            input int preset_gear, input int kp = 874, input int ki = 17,
                            input bit hold = 1'b0);
    write_reg(4'd0, ctrl_word(2, 1, 1'b0, 1'b0));
    write_reg(4'd1, 16'(preset_band));
    write_reg(4'd2, 16'(preset_fine));
    write_reg(4'd3, 16'(preset_frac));
    write_reg(4'd4, 16'(preset_gear));
    write_reg(4'd5, 16'(kp));
    write_reg(4'd6, 16'(ki));
    ref_mismatches = 0;
    ref_cycles = 0;
    shift_count = 0;
    gear_seen = 2'(preset_gear);
    write_reg(4'd0, ctrl_word(2, 1, 1'b1, 1'b0, hold));
  endtask



  // Wait for a condition with a cycle limit
  task automatic wait_cycles(input int limit, output int used, input int what);
    used = 0;
    while (used < limit) begin
      @(negedge clk);
      used++;
      case (what)
        0: if (lol) break;
        1: if (lock) break;
        2: if (cal_err) break;
        3: if (dut.state == 4'd2) break;
        default: ;
      endcase
    end
  endtask


  // A start-up that must end in cal_err with a given code, fine at mid-code
  task automatic error_run(input int ratio_code, input real base, input real step,
                           input logic [3:0] code, input string what);
    logic [15:0] value;
    int          used;
    bit          good;
    dco_base = base;
    dco_fine = step;
    jitter_ps = 0.0;
    reset_dut();
    wait_cycles(8000, used, 2);
    repeat (2) @(negedge clk);
    read_reg(4'd12, value);
    good = cal_err && value[3:0] == code && fine == 9'd256 && !lock && dut.state == 4'd9;
    read_reg(4'd8, value);
    good &= value[2] && value[11:8] == 4'd9;
    repeat (100) @(negedge clk);
    good &= dut.state == 4'd9 && fine == 9'd256;
    check(good, $sformatf("%s: cal_err code %0d after %0d cycles, band %0d, restarts %0d, fine %0d",
                          what, code, used, band, value[13:12], fine));
  endtask

  // One start-up from reset at a ratio code, checked through lock
  task automatic start_up_case(input int ratio_code, input real base, input real step,
                               input real restart, input real jitter);
    int          ratio;
    int          limit;
    int          searched;
    int          expected_step;
    int          expected_kp;
    int          expected_ki;
    real         target_ghz;
    real         true_code;
    real         mean_ghz;
    real         searched_error;
    logic [15:0] value;
    bit          good;
    ratio      = 6 + ratio_code;
    dco_base   = base;
    dco_fine   = step;
    restart_ns = restart;
    jitter_ps  = jitter;
    target_ghz = 0.1 * ratio;
    bypass_errors = 0;
    rst_errors = 0;
    reset_dut();
    if (ratio_code != 2)
      write_reg(4'd0, ctrl_word(ratio_code, 0, 1'b0, 1'b0));
    searched = -1;
    limit = 0;
    while (!lock && !cal_err && limit < 3000) begin
      @(negedge clk);
      if (dut.state == 4'd3 && searched < 0)
        searched = band;
      limit++;
    end
    good = lock && !cal_err && lock_cycle > 0 && lock_cycle <= 1000 && power_up_cycles == 32;

    // The band search keeps a band within half a band and one count of the target
    searched_error = dco_ghz(searched, 256) - target_ghz;
    good &= magnitude(searched_error) <= 0.5 * dco_band + 0.00625;

    // Fine step and gains as read
    expected_step = $rtoi(448.0 * step * 2.0 * 640.0 / 6.0 + 0.5);
    read_reg(4'd11, value);
    good &= (value >= expected_step - 1) && (value <= expected_step + 1) && value != 0;
    expected_kp = (prilok_pkg::kp_time(2'(ratio_code)) * ratio + value / 2) / value;
    expected_ki = (prilok_pkg::ki_time(2'(ratio_code)) * ratio + 5 * value) / (10 * value);
    read_reg(4'd13, value);
    good &= value == expected_kp;
    read_reg(4'd14, value);
    good &= value == expected_ki;

    // Locked frequency from the mean fine code
    mean_ghz = 0.0;
    for (int cycle = 0; cycle < 256; cycle++) begin
      @(negedge clk);
      mean_ghz += dco_ghz(band, fine) / 256.0;
    end
    true_code = (target_ghz - dco_base - band * dco_band) / dco_fine;
    read_reg(4'd8, value);
    good &= value[0] && !value[1] && !value[2] && value[11:8] == 4'd7 && !value[7];
    read_reg(4'd12, value);
    good &= value[3:0] == 4'd0 && magnitude(mean_ghz - target_ghz) < 0.0001;
    good &= bypass_errors == 0 && rst_errors == 0;
    if (lock_cycle > slowest)
      slowest = lock_cycle;
    check(good, $sformatf({"start-up at ratio %0d, band step %.1f MHz, fine %.0f kHz, code %.1f",
                           " at band %0d, restart %.2f ns, jitter %.0f ps: search kept band %0d",
                           " (%.1f MHz off), lock at %0d cycles (reset release 2, power-up %0d, search %0d,",
                           " calibration %0d, gains %0d, close %0d, gears %0d, lock %0d),",
                           " %.1f kHz off"},
                          ratio, dco_band * 1000.0, step * 1.0e6, true_code, band, restart,
                          jitter, searched, searched_error * 1000.0, lock_cycle,
                          power_up_cycles, state_entry[3] - state_entry[2],
                          state_entry[4] - state_entry[3], state_entry[5] - state_entry[4],
                          state_entry[6] - state_entry[5], tracking_cycle - state_entry[6],
                          lock_cycle - tracking_cycle, (mean_ghz - target_ghz) * 1.0e6));
  endtask

  // Dither cases: preset integer and fraction
  int  dither_integer[5]  = '{300, 0, 100, 256, 510};
  int  dither_fraction[5] = '{16'h5a3, 16'h010, 16'hff0, 0, 16'h800};

  // Closed-loop cases from the divider's restart error and a frequency error
  real restart_case[5] = '{0.3, 0.8, 1.0, 1.26, 1.7};
  // Frequency errors in fine codes from the preset at mid-code, up to 240,
  // the largest whose target stays inside the fine guard
  int  error_case[13]  = '{-240, -200, -160, -128, -64, -32, 0, 32, 64, 128, 160, 200, 240};
  // Largest phase over the window that ends in each shift. The spiral of a
  // window that shifts mid-swing reaches 570 to 1000 ps. A 16x window starts
  // from the 64x gear's limit cycle of about 2.5 kp (64 ps).
  real amplitude_limit[3] = '{150.0, 100.0, 30.0};

  logic [15:0] data;
  int          count;
  int          sum;
  int          lowest;
  int          highest;
  real         phase_low;
  real         phase_high;
  real         fine_mean;
  real         mean_value;
  real         worst[3];
  bit          ok;
  bit          all_ok;
  int          edge_n;
  int          fine_before;
  longint      integ_before;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    model_on = 1'b1;

    // Reset values
    rst_n = 1'b0;
    #1;
    ok = (div_rst === 1'b1) && (fine === 9'd256) && (band === 5'd16) && (pd === 1'b0)
         && (filter_bypass === 1'b1) && (lock === 1'b0) && (lol === 1'b0) && (cal_err === 1'b0);
    check(ok, "outputs known and at their reset values during reset");
    reset_dut();
    write_reg(4'd0, ctrl_word(2, 1, 1'b0, 1'b0));
    ok = (div_sel === 2'd2) && (div_rst === 1'b1) && (filter_bypass === 1'b1) && !lock && !lol
         && !cal_err && (band === 5'd0) && (fine === 9'd256) && (pd === 1'b0);
    check(ok, "preset mode after reset holds the divider with the filter bypassed");
    reset_dut();
    ok = 1'b1;
    read_reg(4'd0, data);  ok &= (data == 16'h0002);
    read_reg(4'd1, data);  ok &= (data == 16'd0);
    read_reg(4'd2, data);  ok &= (data == 16'd256);
    read_reg(4'd3, data);  ok &= (data == 16'd0);
    read_reg(4'd4, data);  ok &= (data == 16'd0);
    read_reg(4'd5, data);  ok &= (data == 16'(prilok_pkg::KpReset));
    read_reg(4'd6, data);  ok &= (data == 16'(prilok_pkg::KiReset));
    read_reg(4'd7, data);  ok &= (data == 16'd0);
    read_reg(4'd8, data);  ok &= (data == 16'h0180);
    read_reg(4'd9, data);  ok &= (data == 16'd16);
    read_reg(4'd10, data); ok &= (data == 16'd256);
    read_reg(4'd11, data); ok &= (data == 16'd0);
    read_reg(4'd12, data); ok &= (data == 16'd0);
    check(ok, "register reset values, normal mode in power-up");

    // Read-back and ignored writes
    write_reg(4'd0, ctrl_word(2, 1, 1'b0, 1'b0));
    write_reg(4'd1, 16'hffff);
    write_reg(4'd2, 16'hffff);
    write_reg(4'd3, 16'hffff);
    write_reg(4'd4, 16'hffff);
    write_reg(4'd5, 16'h1234);
    write_reg(4'd6, 16'h5678);
    write_reg(4'd7, 16'hffff);
    ok = 1'b1;
    read_reg(4'd1, data); ok &= (data == 16'h001f);
    read_reg(4'd2, data); ok &= (data == 16'h01ff);
    read_reg(4'd3, data); ok &= (data == 16'h0fff);
    read_reg(4'd4, data); ok &= (data == 16'h0003);
    read_reg(4'd5, data); ok &= (data == 16'h1234);
    read_reg(4'd6, data); ok &= (data == 16'h0278);
    read_reg(4'd7, data); ok &= (data == 16'h01ff);
    check(ok, "read-write registers keep their defined bits");
    write_reg(4'd0, ctrl_word(2, 1, 1'b0, 1'b0, 1'b1, 1'b1));
    read_reg(4'd0, data);
    check(data == 16'h00c6, "CTRL reads back gear_hold and gain_override");
    for (int addr = 8; addr < 16; addr++)
      write_reg(4'(addr), 16'hffff);
    ok = 1'b1;
    read_reg(4'd8, data);  ok &= (data[6] == 1'b0) && (data[11:8] == 4'd10);
    read_reg(4'd9, data);  ok &= (data == 16'h001f);
    read_reg(4'd10, data); ok &= (data == 16'h01ff);
    read_reg(4'd11, data); ok &= (data == 16'd0);
    read_reg(4'd12, data); ok &= (data == 16'd0);
    check(ok, "writes to read-only addresses are ignored and not flagged");
    reset_dut();

    // Refused writes
    write_reg(4'd0, ctrl_word(0, 1, 1'b0, 1'b0));
    repeat (2) @(negedge clk);
    check(div_sel == 2'd0, "ratio 6 selects div_sel 0 in preset mode");
    write_reg(4'd0, ctrl_word(3, 2, 1'b0, 1'b0));
    read_reg(4'd8, data);
    ok = data[6];
    read_reg(4'd12, data);
    ok &= (data[7:4] == 4'd1);
    read_reg(4'd0, data);
    check(ok && div_sel == 2'd0 && data == 16'h0004,
          "ratio 3 is refused whole, flagged in STATUS[6] and ERROR[7:4] = 1");
    write_reg(4'd0, ctrl_word(1, 3, 1'b0, 1'b0));
    read_reg(4'd8, data);
    ok = data[6];
    read_reg(4'd12, data);
    ok &= (data[7:4] == 4'd2);
    read_reg(4'd0, data);
    check(ok && data == 16'h0004, "mode 3 is refused whole, ERROR[7:4] = 2");
    write_reg(4'd0, ctrl_word(1, 1, 1'b0, 1'b0));
    repeat (2) @(negedge clk);
    read_reg(4'd8, data);
    ok = !data[6];
    read_reg(4'd12, data);
    check(ok && div_sel == 2'd1 && data[7:4] == 4'd2,
          "next accepted write clears STATUS[6], ERROR[7:4] keeps the last refusal");
    reset_dut();

    // Preset and manual modes
    write_reg(4'd0, ctrl_word(2, 1, 1'b0, 1'b0));
    write_reg(4'd1, 16'd7);
    write_reg(4'd2, 16'd100);
    write_reg(4'd7, 16'd400);
    @(negedge clk);
    check(fine == 9'd100 && band == 5'd7 && div_rst && !pd && filter_bypass,
          "preset mode drives the preset codes with the divider held");
    write_reg(4'd0, ctrl_word(2, 2, 1'b0, 1'b0));
    @(negedge clk);
    read_reg(4'd8, data);
    check(fine == 9'd400 && band == 5'd7 && !div_rst && filter_bypass && data[11:8] == 4'd12,
          "manual mode drives MANUAL_FINE with the divider running");
    write_reg(4'd0, ctrl_word(2, 1, 1'b1, 1'b1));
    @(negedge clk);
    read_reg(4'd8, data);
    check(pd && div_rst && data[5] == 1'b0 && data[11:8] == 4'd0,
          "power-down opens the loop and ignores close");
    reset_dut();

    // Close in preset mode: divider restarted for one cycle
    write_reg(4'd0, ctrl_word(2, 1, 1'b0, 1'b0));
    write_reg(4'd2, 16'd300);
    write_reg(4'd3, 16'h0a00);
    write_reg(4'd4, 16'd2);
    early_forced = 1'b1;
    early_value  = 1'b1;
    @(negedge clk);
    reg_addr  = 4'd0;
    reg_wdata = ctrl_word(2, 1, 1'b1, 1'b0);
    reg_we    = 1'b1;
    @(posedge clk);
    #1;
    reg_we = 1'b0;
    ok = div_rst && dut.closed && !filter_bypass && dut.u_filter.integ == 21'((300 << 12) + 16'h0a00);
    @(posedge clk);
    #1;
    ok &= !div_rst;
    check(ok, "close: filter loaded and bypass low at the write edge, div_rst high one cycle");
    read_reg(4'd8, data);
    ok = (data[5] == 1'b1) && (data[4:3] == 2'd2) && (data[7] == 1'b0) && (data[11:8] == 4'd11);
    read_reg(4'd10, data);
    ok &= (data == 16'd300);
    read_reg(4'd0, data);
    ok &= (data[4] == 1'b0) && (data[3:2] == 2'd1);
    check(ok, "close sets the gear, STATUS[5] and FINE, and CTRL reads close as 0");

    // Arming: release at edge k+1, first real decision at edge k+2, taken at k+3
    @(posedge clk);
    #1;
    ok = dut.u_filter.integ == 21'((300 << 12) + 16'h0a00);
    @(posedge clk);
    #1;
    ok &= dut.u_filter.integ < 21'((300 << 12) + 16'h0a00);
    check(ok, "filter first moves at the second edge after the divider's release");

    // Latency: a decision at edge n moves fine at edge n+1
    early_value = 1'b0;
    close_loop(0, 300, 0, 3, 4096, 0, 1'b1);
    repeat (6) @(negedge clk);
    fine_before = fine;
    @(posedge clk);
    early_value = 1'b1;
    #1;
    ok = (fine == fine_before) && (fine == 9'd301);
    @(posedge clk);
    #1;
    ok &= (fine == 9'd299);
    check(ok, $sformatf("decision latched after edge n moves fine at edge n+1 (%0d to %0d)",
                        fine_before, fine));
    early_forced = 1'b0;

    // Second close while closed restarts the divider again
    @(negedge clk);
    reg_addr  = 4'd0;
    reg_wdata = ctrl_word(2, 1, 1'b1, 1'b0);
    reg_we    = 1'b1;
    @(posedge clk);
    #1;
    reg_we = 1'b0;
    ok = div_rst;
    @(posedge clk);
    #1;
    ok &= !div_rst;
    check(ok, "a second close while closed restarts the divider for one cycle");

    // Band write while closed is refused
    write_reg(4'd1, 16'd9);
    read_reg(4'd8, data);
    ok = data[6];
    read_reg(4'd12, data);
    ok &= data[7:4] == 4'd3;
    check(ok && band == 5'd0, "band write while closed is refused, ERROR[7:4] = 3");
    reset_dut();

    // Close from manual mode restarts the running divider
    write_reg(4'd0, ctrl_word(2, 2, 1'b0, 1'b0));
    repeat (3) @(negedge clk);
    ok = !div_rst;
    @(negedge clk);
    reg_addr  = 4'd0;
    reg_wdata = ctrl_word(2, 1, 1'b1, 1'b0);
    reg_we    = 1'b1;
    @(posedge clk);
    #1;
    reg_we = 1'b0;
    ok &= div_rst && dut.closed;
    @(posedge clk);
    #1;
    ok &= !div_rst;
    repeat (4) @(posedge clk);
    #1;
    ok &= dut.closed && dut.active;
    check(ok, "close from manual mode raises div_rst for one cycle and closes");
    reset_dut();

    // Delta-sigma average
    early_forced = 1'b1;
    early_value  = 1'b0;
    for (int index = 0; index < 5; index++) begin
      close_loop(0, dither_integer[index], dither_fraction[index], 3, 0, 0);
      repeat (10) @(negedge clk);
      sum = 0;
      for (int cycle = 0; cycle < 256; cycle++) begin
        @(negedge clk);
        sum += fine;
      end
      check(sum == dither_integer[index] * 256 + dither_fraction[index] / 16,
            $sformatf("delta-sigma average over 256 cycles at %0d + %0d/4096 (sum %0d)",
                      dither_integer[index], dither_fraction[index], sum));
    end
    early_forced = 1'b0;
    reset_dut();

    // Window rules with fixed decision patterns
    pattern_on = 1'b1;
    for (int index = 0; index < 64; index++)
      pattern[index] = index[0];
    close_loop(16, 256, 0, 0);
    repeat (40) @(negedge clk);
    ok = dut.u_filter.gear == 2'd0;
    repeat (32) @(negedge clk);
    ok &= dut.u_filter.gear == 2'd1;
    repeat (32) @(negedge clk);
    ok &= dut.u_filter.gear == 2'd1;
    repeat (36) @(negedge clk);
    ok &= dut.u_filter.gear == 2'd2;
    repeat (50) @(negedge clk);
    ok &= dut.u_filter.gear == 2'd2;
    repeat (20) @(negedge clk);
    ok &= dut.u_filter.gear == 2'd3;
    check(ok, "alternating decisions shift after two 32-cycle windows at 64x and 16x and one 64-cycle window at 4x");
    read_reg(4'd13, data);
    check(data == 16'd874 && ref_mismatches == 0 && ref_cycles > 100,
          $sformatf("shifts load the window mean as the reference filter does (%0d cycles)", ref_cycles));

    // The 4x gear's first window opens at a change of sign from its third decision, or at the 16th
    for (int still = 0; still < 2; still++) begin
      opening_still = still[0];
      close_loop(16, 256, 0, 1);
      count = 0;
      while (dut.u_filter.gear != 2'd2 && count < 300) begin
        @(negedge clk);
        count++;
      end
      sum = 0;
      while (dut.u_filter.opening && sum < 40) begin
        @(negedge clk);
        sum++;
      end
      check(dut.u_filter.gear == 2'd2 && sum == (still ? 16 : 3) && dut.u_filter.window_cycle == 6'd1,
            $sformatf("%s decisions open the 4x window after %0d of them",
                      still ? "constant" : "alternating", sum));
    end
    opening_still = 1'b0;

    // Halves balanced on their own: 12 of 16 then 4 of 16 holds
    for (int index = 0; index < 64; index++)
      pattern[index] = (index % 32 < 16) ? (index % 4 != 3) : (index % 4 == 3);
    close_loop(16, 256, 0, 0);
    repeat (200) @(negedge clk);
    check(dut.u_filter.gear == 2'd0, "a window of 16 early whose halves hold 12 and 4 does not shift");
    for (int index = 0; index < 64; index++)
      pattern[index] = (index % 16 < 5) ? 1'b1 : ((index % 16 < 10) ? 1'b0 : index[0]);
    close_loop(16, 256, 0, 0);
    repeat (72) @(negedge clk);
    check(dut.u_filter.gear == 2'd1, "a run of 5 in balanced halves shifts");
    for (int index = 0; index < 64; index++)
      pattern[index] = (index % 32 < 9) ? 1'b1 : ((index % 32 < 16) ? 1'b0 : index[0]);
    close_loop(16, 256, 0, 0);
    repeat (200) @(negedge clk);
    check(dut.u_filter.gear == 2'd0, "a run of 9 equal decisions holds the gear");
    for (int index = 0; index < 64; index++)
      pattern[index] = (index % 32 < 8) ? 1'b1 : ((index % 32 < 16) ? 1'b0 : !index[0]);
    close_loop(16, 256, 0, 0);
    repeat (72) @(negedge clk);
    check(dut.u_filter.gear == 2'd1, "a run of 8 equal decisions still shifts");
    for (int index = 0; index < 64; index++)
      pattern[index] = index[0];
    close_loop(16, 256, 0, 0, 874, 17, 1'b1);
    repeat (200) @(negedge clk);
    ok = dut.u_filter.gear == 2'd0;
    integ_before = dut.u_filter.integ;
    write_reg(4'd4, 16'd2);
    #1;
    ok &= dut.u_filter.gear == 2'd2 && dut.u_sequencer.mask_count > 9'd250
          && magnitude(longint'(dut.u_filter.integ) - integ_before) < 64 * 874 * 3;
    check(ok && ref_mismatches == 0, $sformatf("gear_hold stops shifts, a GEAR write moves the filter at once (gear %0d, mask %0d, %0d mismatches)",
          dut.u_filter.gear, dut.u_sequencer.mask_count, ref_mismatches));
    pattern_on = 1'b0;
    reset_dut();

    // Saturation at both ends, after one change of sign ends the integrator hold
    early_forced = 1'b1;
    early_value  = 1'b1;
    close_loop(16, 500, 0, 0);
    repeat (6) @(negedge clk);
    early_value  = 1'b0;
    repeat (40) @(negedge clk);
    ok = 1'b1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(negedge clk);
      ok &= (fine == 9'd511) && (dut.u_filter.integ == 21'h1fffff) && (dut.u_filter.gear == 2'd0);
    end
    check(ok && lol, "integrator and fine hold at the top, the guard raises lol");
    early_value = 1'b1;
    repeat (300) @(negedge clk);
    ok = 1'b1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(negedge clk);
      ok &= (fine == 9'd0) && (dut.u_filter.integ == 21'd0);
    end
    check(ok, "integrator and fine hold at zero without wrapping");
    check(ref_mismatches == 0 && ref_cycles > 400,
          $sformatf("reference filter agrees at saturation over %0d cycles", ref_cycles));
    early_forced = 1'b0;
    reset_dut();

    // Gain arithmetic at every accepted count difference and ratio, against the
    // rounded quotient and the register widths
    begin
      int quotient;
      int exact;
      int worst_kp;
      int worst_ki;
      int misses;
      misses = 0;
      worst_kp = 0;
      worst_ki = 0;
      for (int ratio_code = 0; ratio_code < 3; ratio_code++) begin
        for (int step = prilok_pkg::StepLow; step <= 1023; step++) begin
          divide(prilok_pkg::kp_time(2'(ratio_code)) * (6 + ratio_code), step, quotient);
          exact = (prilok_pkg::kp_time(2'(ratio_code)) * (6 + ratio_code) + step / 2) / step;
          misses += (quotient != exact || quotient >= (1 << prilok_pkg::KpWidth) || quotient == 0
                     && step < 64);
          if (quotient > worst_kp) worst_kp = quotient;
          divide(prilok_pkg::ki_time(2'(ratio_code)) * (6 + ratio_code), 10 * step, quotient);
          exact = (prilok_pkg::ki_time(2'(ratio_code)) * (6 + ratio_code) + 5 * step) / (10 * step);
          misses += (quotient != exact || quotient >= (1 << prilok_pkg::KiWidth));
          if (quotient > worst_ki) worst_ki = quotient;
        end
      end
      check(misses == 0 && worst_kp == (prilok_pkg::KpTime8 * 8 + prilok_pkg::StepLow / 2) / prilok_pkg::StepLow,
            $sformatf({"gain arithmetic exact for D from %0d to 1023 at ratios 6, 7 and 8: largest kp %0d",
                       " (%0d bits) and ki %0d (%0d bits), %0d misses"},
                      prilok_pkg::StepLow, worst_kp, prilok_pkg::KpWidth, worst_ki,
                      prilok_pkg::KiWidth, misses));
    end

    // The 64x gear's integrator is held from the close until early first
    // changes sign, so only the proportional step moves the code. With a
    // frequency error as large as the 64x step the phase hardly moves, and the
    // hold ends after 64 decisions.
    for (int index = 0; index < 2; index++) begin
      int     held_cycles;
      int     released;
      bit     held_ok;
      bit     first;
      bit     first_valid;
      bit     last_held;
      longint preset;
      real    offset;
      offset     = index == 0 ? 0.0 : 874.0 * 64.0 / 4096.0;
      jitter_ps  = 0.0;
      restart_ns = 1.0;
      dco_base   = 0.8 - 16 * dco_band - (256.0 + offset) * dco_fine;
      close_loop(16, 256, 0, 0);
      preset = longint'(256) << 12;
      held_ok = 1'b1;
      held_cycles = 0;
      released = -1;
      first_valid = 1'b0;
      last_held = 1'b0;
      for (int cycle = 0; cycle < 400 && released < 0; cycle++) begin
        @(negedge clk);
        if (dut.active && dut.u_filter.holding) begin
          held_cycles++;
          held_ok &= longint'(dut.u_filter.integ) == preset;
          held_ok &= magnitude(real'(fine) - 256.0) <= 1.0 + 874.0 * 64.0 / 4096.0;
          last_held = early;
          if (!first_valid) begin
            first = early;
            first_valid = 1'b1;
          end
        end else if (first_valid && !dut.u_filter.holding) begin
          released = cycle;
        end
      end
      repeat (3) @(negedge clk);
      held_ok &= longint'(dut.u_filter.integ) != preset;
      if (index == 0)
        held_ok &= held_cycles > 20 && held_cycles < 64 && last_held != first;
      else
        held_ok &= held_cycles == 64;
      count = 0;
      while (dut.u_filter.gear != 2'd3 && count < 3000) begin
        @(negedge clk);
        count++;
      end
      check(held_ok && dut.u_filter.gear == 2'd3 && ref_mismatches == 0,
            $sformatf({"64x gear from a 1 ns restart error, %.1f codes off: integrator held at the preset",
                       " for %0d decisions with the code within the proportional step, then free,",
                       " tracking %0d cycles later (%0d mismatches)"},
                      offset, held_cycles, count, ref_mismatches));
      jitter_ps  = 0.0;
      restart_ns = 1.0;
      dco_base   = 0.1856;
      reset_dut();
    end

    // Closed loop from restart and frequency errors, in preset mode at ratio 8
    worst = '{0.0, 0.0, 0.0};
    slowest = 0;
    all_ok = 1'b1;
    for (int jitter = 0; jitter < 2; jitter++) begin
      for (int restart = 0; restart < 5; restart++) begin
        for (int error = 0; error < 13; error++) begin
          jitter_ps  = jitter * 6.0;
          restart_ns = restart_case[restart];
          dco_base   = 0.8 - 16 * dco_band - (256.37 + error_case[error]) * dco_fine;
          trace_on = 1'b0;
          close_loop(16, 256, 0, 0);
          count = 0;
          while (dut.u_filter.gear != 2'd3 && count < 3000) begin
            @(negedge clk);
            count++;
          end
          // Up to 128 codes the 64x gear's swing must stay clear of the fine guard
          ok = (shift_count == 3) && dut.u_filter.gear == 2'd3;
          if (error_case[error] >= -128 && error_case[error] <= 128)
            ok &= !lol_seen;
          for (int shift = 0; shift < 3 && shift < shift_count; shift++) begin
            ok &= shift_amplitude[shift] <= amplitude_limit[shift];
            if (shift_amplitude[shift] > worst[shift])
              worst[shift] = shift_amplitude[shift];
          end
          if (count > slowest)
            slowest = count;
          repeat (300) @(negedge clk);
          phase_low  = 1.0e9;
          phase_high = -1.0e9;
          fine_mean  = 0.0;
          for (int cycle = 0; cycle < 500; cycle++) begin
            @(negedge clk);
            if (phase_ps < phase_low)  phase_low  = phase_ps;
            if (phase_ps > phase_high) phase_high = phase_ps;
            fine_mean += real'(fine) / 500.0;
          end
          ok &= (phase_high - phase_low < 10.0 + 6.0 * jitter_ps)
                && magnitude(fine_mean - 256.37 - error_case[error]) < 0.5 && lock && !lol;
          ok &= (ref_mismatches == 0);
          all_ok &= ok;
          check(ok, $sformatf({"restart %.2f ns, error %0d codes, jitter %.0f ps: tracking at cycle %0d,",
                               " shifts at %0d/%0d/%0d with phase within %.0f/%.0f/%.0f ps,",
                               " then %.1f to %.1f ps, fine mean %.2f, guard %s"},
                              restart_ns, error_case[error], jitter_ps, count,
                              shift_cycle[0], shift_cycle[1], shift_cycle[2],
                              shift_amplitude[0], shift_amplitude[1], shift_amplitude[2],
                              phase_low, phase_high, fine_mean,
                              lol_seen ? "touched" : "clear"));
        end
      end
    end
    $display("      worst phase at the shifts %.0f/%.0f/%.0f ps against %.0f/%.0f/%.0f ps, tracking by cycle %0d",
             worst[0], worst[1], worst[2], amplitude_limit[0], amplitude_limit[1],
             amplitude_limit[2], slowest);
    jitter_ps = 0.0;
    restart_ns = 1.0;
    dco_base = 0.1856;
    reset_dut();


    // Start-up from reset in normal mode, DCO tables shifted in tenths of a band
    trace_states = 1'b0;
    slowest = 0;
    for (int ratio_index = 0; ratio_index < 3; ratio_index++) begin
      for (int tenth = 0; tenth < 10; tenth++) begin
        start_up_case(ratio_index == 0 ? 0 : (ratio_index == 1 ? 2 : 1),
                      0.1856 + 0.1 * tenth * dco_band, 0.00015, 0.3 + 0.14 * tenth,
                      ratio_index == 1 ? 6.0 : 0.0);
      end
    end
    $display("      slowest lock from reset %0d cycles", slowest);

    // Feedback counter through its Gray-code crossing, in manual mode
    jitter_ps = 0.0;
    dco_base = 0.1856;
    dco_fine = 0.00015;
    dco_band = 0.0256;
    reset_dut();
    for (int index = 0; index < 3; index++) begin
      real  expected;
      real  mean;
      int   low;
      int   high;
      logic [11:0] previous;
      int   ratio_code;
      int   band_code;
      int   fine_code;
      ratio_code = index == 0 ? 2 : (index == 1 ? 0 : 1);
      band_code  = index == 0 ? 12 : (index == 1 ? 31 : 0);
      fine_code  = index == 0 ? 137 : (index == 1 ? 511 : 3);
      write_reg(4'd1, 16'(band_code));
      write_reg(4'd7, 16'(fine_code));
      write_reg(4'd0, ctrl_word(ratio_code, 2, 1'b0, 1'b0));
      expected = 2.0 * dco_ghz(band_code, fine_code) / (6 + ratio_code) * 640.0;
      repeat (200) @(negedge clk);
      mean = 0.0;
      low = 4095;
      high = 0;
      for (int window = 0; window < 32; window++) begin
        previous = dut.count_last;
        while (dut.count_last == previous && dut.u_sequencer.timer != 12'd0)
          @(negedge clk);
        repeat (64) @(negedge clk);
        read_reg(4'd15, data);
        mean += real'(data) / 32.0;
        if (data < low)  low = data;
        if (data > high) high = data;
      end
      check(magnitude(mean - expected) < 0.1 && real'(low) > expected - 1.0 && real'(high) < expected + 1.0,
            $sformatf("feedback count at %.1f MHz: 64-cycle both-edge counts %0d to %0d, mean %.3f against %.3f",
                      1000.0 * dco_ghz(band_code, fine_code) / (6 + ratio_code), low, high, mean, expected));
    end
    reset_dut();

    // Ratio write during the band search is refused
    wait_cycles(100, count, 3);
    write_reg(4'd0, ctrl_word(0, 0, 1'b0, 1'b0));
    read_reg(4'd8, data);
    ok = data[6] && data[11:8] == 4'd2;
    read_reg(4'd12, data);
    ok &= data[7:4] == 4'd4;
    read_reg(4'd0, data);
    check(ok && data[1:0] == 2'd2, "ratio write during the band search is refused, ERROR[7:4] = 4");
    count = 0;
    while (dut.state != 4'd3 && count < 1000) begin
      @(negedge clk);
      count++;
    end
    write_reg(4'd0, ctrl_word(1, 0, 1'b0, 1'b0));
    read_reg(4'd8, data);
    ok = data[6] && data[11:8] == 4'd3;
    read_reg(4'd0, data);
    check(ok && data[1:0] == 2'd2 && div_sel == 2'd0,
          "ratio write during the calibration is refused, the divider stays at 6");

    // Loss of lock from a 5 MHz DCO step, which early alone does not catch
    start_up_case(2, 0.1856 + 0.3 * dco_band, 0.00015, 0.8, 6.0);
    dco_base = dco_base + 0.005;
    wait_cycles(3000, count, 0);
    ok = lol && !lock;
    wait_cycles(10, sum, 3);
    ok &= dut.state == 4'd2;
    read_reg(4'd8, data);
    check(ok && data[13:12] == 2'd1,
          $sformatf("5 MHz step while locked: lol after %0d cycles, then a restart from the band search", count));
    wait_cycles(1500, count, 1);
    check(lock && !lol, $sformatf("the restart locks again (%0d cycles)", count));

    // Loss of lock from 256 one-sided decisions, once the mask has run out
    while (dut.u_sequencer.mask_count != 9'd0)
      @(negedge clk);
    early_forced = 1'b1;
    early_value  = 1'b1;
    count = 0;
    while (!lol && count < 400) begin
      @(negedge clk);
      count++;
    end
    early_forced = 1'b0;
    check(lol && count >= 255 && count <= 259,
          $sformatf("early held high: lol after %0d cycles", count));

    // Slow drift to the fine guard: no band hop while locked, then lol and a new search
    start_up_case(0, 0.1856 + 0.3 * dco_band, 0.00015, 0.8, 0.0);
    ok = 1'b1;
    count = 0;
    lowest = band;
    while (!lol && count < 120000) begin
      @(negedge clk);
      count++;
      dco_base = dco_base - dco_fine / 500.0;
      ok &= !lock || band == lowest;
    end
    highest = dut.integ_integer;
    wait_cycles(10, sum, 3);
    check(ok && lol && dut.state == 4'd2 && (highest >= 503 || highest <= 8),
          $sformatf("drift of one code in 500 cycles: band held while locked, guard at code %0d after %0d cycles, new search",
                    highest, count));
    wait_cycles(1500, count, 1);
    check(lock && band != lowest, $sformatf("locks again on band %0d after %0d cycles", band, count));

    // Ratio write while closed in preset mode opens the loop with the divider held
    reset_dut();
    dco_base = 0.8 - 16 * dco_band - 256.37 * dco_fine;
    close_loop(16, 256, 0, 0);
    repeat (20) @(negedge clk);
    rst_errors = 0;
    write_reg(4'd0, ctrl_word(0, 1, 1'b0, 1'b0));
    repeat (2) @(negedge clk);
    read_reg(4'd8, data);
    check(!dut.closed && div_rst && div_sel == 2'd0 && filter_bypass && data[11:8] == 4'd10 && rst_errors == 0,
          "ratio write while closed in preset mode opens the loop and holds the divider at the new ratio");

    // A loop slipping cycles never reads locked
    reset_dut();
    dco_base = 0.8 - 16 * dco_band - (256.37 + 25.0) * dco_fine;
    close_loop(16, 256, 0, 3, 874, 17, 1'b1);
    ok = 1'b1;
    for (int cycle = 0; cycle < 3000; cycle++) begin
      @(negedge clk);
      ok &= !lock;
    end
    check(ok, "tracking gear held 3.75 MHz off slips and never reads locked");
    reset_dut();

    // Change of ratio while locked, 8 to 6 and back
    start_up_case(2, 0.1856 + 0.45 * dco_band, 0.00015, 1.0, 6.0);
    for (int change = 0; change < 3; change++) begin
      int predicted;
      int from_ratio;
      int to_ratio;
      int entered[16];
      int tracking;
      logic [3:0] last_state;
      rst_errors = 0;
      bypass_errors = 0;
      foreach (entered[index])
        entered[index] = -1;
      from_ratio = change == 1 ? 6 : 8;
      to_ratio   = change == 0 ? 6 : (change == 1 ? 8 : 7);
      write_reg(4'd0, ctrl_word(to_ratio - 6, 0, 1'b0, 1'b0));
      ok = dut.state == 4'd8 && !dut.closed;
      @(negedge clk);
      ok &= div_rst;
      count = 1;
      predicted = -1;
      tracking = -1;
      last_state = dut.state;
      while (!lock && count < 1500) begin
        @(negedge clk);
        count++;
        if (dut.state != last_state && entered[dut.state] < 0)
          entered[dut.state] = count;
        if (dut.state == 4'd2 && predicted < 0)
          predicted = band;
        if (dut.u_filter.gear == 2'd3 && dut.closed && tracking < 0)
          tracking = count;
        last_state = dut.state;
      end
      ok &= lock && rst_errors == 0 && bypass_errors == 0 && div_sel == 2'(to_ratio - 6);
      mean_value = 0.0;
      for (int cycle = 0; cycle < 256; cycle++) begin
        @(negedge clk);
        mean_value += dco_ghz(band, fine) / 256.0;
      end
      read_reg(4'd11, data);
      ok &= magnitude(mean_value - 0.1 * to_ratio) < 0.0001
            && predicted >= band - 1 && predicted <= band + 1;
      check(ok, $sformatf({"ratio %0d to %0d while locked: div_rst before div_sel, band %0d predicted,",
                           " %0d kept, step %0d, locked again after %0d cycles (prediction %0d,",
                           " two windows %0d, calibration %0d, gains %0d, close %0d, gears %0d,",
                           " lock %0d), %.1f kHz off"},
                          from_ratio, to_ratio, predicted, band, data, count,
                          entered[2], entered[3] - entered[2], entered[4] - entered[3],
                          entered[5] - entered[4], entered[6] - entered[5], tracking - entered[6],
                          count - tracking, (mean_value - 0.1 * to_ratio) * 1.0e6));
    end
    reset_dut();

    // Gear hold in normal mode: no automatic shift and no time-out, a GEAR
    // write moves the filter at once with the integrator kept, and clearing
    // the hold lets the gears step down to lock
    dco_base = 0.1856 + 0.45 * dco_band;
    jitter_ps = 6.0;
    reset_dut();
    write_reg(4'd0, ctrl_word(2, 0, 1'b0, 1'b0, 1'b1));
    count = 0;
    while (dut.state != 4'd6 && count < 1000) begin
      @(negedge clk);
      count++;
    end
    ok = 1'b1;
    for (int cycle = 0; cycle < 3000; cycle++) begin
      @(negedge clk);
      ok &= dut.state == 4'd6 && dut.u_filter.gear == 2'd0 && !lock;
    end
    @(negedge clk);
    reg_addr  = 4'd4;
    reg_wdata = 16'd1;
    reg_we    = 1'b1;
    integ_before = dut.u_filter.integ;
    @(posedge clk);
    #1;
    reg_we = 1'b0;
    ok &= dut.u_filter.gear == 2'd1 && dut.u_sequencer.mask_count == 9'd256
          && magnitude(real'(longint'(dut.u_filter.integ) - integ_before)) <= 512.0 * dut.ki_use;
    write_reg(4'd0, ctrl_word(2, 0, 1'b0, 1'b0, 1'b0));
    wait_cycles(1000, count, 1);
    check(ok && lock && dut.u_filter.gear == 2'd3,
          $sformatf({"gear_hold in normal mode holds the 64x gear for 3000 cycles, a GEAR write",
                     " moves to 16x at once, and with the hold cleared the loop locks after %0d cycles"}, count));
    reset_dut();

    // Restart strobe during the calibration starts again from power-up
    dco_base = 0.1856 + 0.45 * dco_band;
    jitter_ps = 0.0;
    reset_dut();
    count = 0;
    while (dut.state != 4'd3 && count < 1000) begin
      @(negedge clk);
      count++;
    end
    repeat (40) @(negedge clk);
    write_reg(4'd0, ctrl_word(2, 0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1));
    read_reg(4'd0, data);
    ok = dut.state == 4'd1 && div_rst && filter_bypass && data[8] == 1'b0;
    wait_cycles(1500, count, 1);
    check(ok && lock, $sformatf("restart strobe during the calibration: power-up again, locked after %0d cycles", count));

    // Power-down parks the outputs, and its release starts from power-up
    write_reg(4'd0, ctrl_word(2, 0, 1'b0, 1'b1));
    read_reg(4'd8, data);
    ok = pd && div_rst && filter_bypass && !lock && data[11:8] == 4'd0 && fine == 9'd256;
    write_reg(4'd0, ctrl_word(2, 0, 1'b0, 1'b0));
    ok &= dut.state == 4'd1;
    wait_cycles(1500, count, 1);
    check(ok && lock, $sformatf("power-down parks the loop, its release locks again after %0d cycles", count));
    reset_dut();

    // Calibration failures and their codes
    error_run(2, 0.95 - 256 * 0.00015, 0.00015, 4'd1, "target below band 0 by more than half a band");
    error_run(2, 0.1856 - 20 * dco_band, 0.00015, 4'd1, "target above band 31 by more than half a band");
    error_run(2, 0.1856, 0.0, 4'd3, "fine step of zero");
    dco_band = 170.67 * 0.00005;
    error_run(2, 0.8 - 17.5 * dco_band - 256 * 0.00005, 0.00005, 4'd3,
              "count difference of about 5, below StepLow");
    dco_band = 0.0256;
    dco_band = 0.1536;
    error_run(2, 0.8 - 3.5 * dco_band - 256 * 0.0001, 0.0001, 4'd2,
              "target in a gap between bands, fine range 0.33 band");
    dco_band = 0.0256;
    dco_fine = 0.00015;
    dco_base = 0.1856;

    // Slow and fast fine steps
    dco_band = 170.67 * 0.000113;
    start_up_case(2, 0.8 - 17.5 * dco_band - 256 * 0.000113, 0.000113, 1.2, 6.0);
    dco_band = 170.67 * 0.0002;
    start_up_case(0, 0.6 - 9.3 * dco_band - 256 * 0.0002, 0.0002, 0.9, 6.0);

    // Smallest count difference the calibration takes, at ratio 8: the
    // largest kp, read back exactly
    dco_band = 170.67 * 0.000084;
    start_up_case(2, 0.8 - 17.5 * dco_band - 256 * 0.000084, 0.000084, 1.0, 0.0);
    read_reg(4'd11, data);
    count = int'(data);
    read_reg(4'd13, data);
    check(count >= prilok_pkg::StepLow && count <= prilok_pkg::StepLow + 1
          && int'(data) == (prilok_pkg::KpTime8 * 8 + count / 2) / count,
          $sformatf("count difference %0d at ratio 8 gives KP_USED %0d exactly", count, data));
    dco_band = 0.0256;
    $display("      slowest lock from reset %0d cycles", slowest);

    if (failed != 0)
      $fatal(1, "unit test failed");
    $finish;
  end

  final
    $display("%0d passed, %0d failed", passed, failed);

  initial begin
    #20ms;
    check(1'b0, "time-out");
    $fatal(1, "unit test timed out");
  end

endmodule
