// Unit testbench of prilok_logic around a behavioural DCO phase model
`timescale 1ns / 1ps

module tb_prilok_logic;

  localparam real PsPerCode = 1.875;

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

  // Register access
  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    @(negedge clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [15:0] data);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  function automatic logic [15:0] ctrl_word(input int ratio, input int mode,
                                            input bit close, input bit power_down);
    return 16'((power_down << 5) | (close << 4) | (mode << 2) | ratio);
  endfunction

  // DCO phase model: phase is the feedback edge time minus the reference
  // edge time, so a code above the target makes it fall.
  bit  model_on = 1'b0;
  bit  early_forced = 1'b0;
  bit  early_value = 1'b0;
  int  early_pattern = -1;
  int  pattern_cycle = 0;
  real target = 256.0;
  real phase_start = 0.0;
  real phase = 0.0;

  always @(posedge clk) begin
    if (dut.close) begin
      phase = phase_start;
    end else if (model_on) begin
      phase = phase - (real'(fine) - target) * PsPerCode;
    end
    pattern_cycle = (pattern_cycle + 1) % 64;
    if (early_pattern >= 0)
      early <= (pattern_cycle < early_pattern);
    else if (early_forced)
      early <= early_value;
    else if (model_on)
      early <= (phase < 0.0);
  end

  // Reference filter, written from the arithmetic rather than the RTL
  longint ref_integ = 0;
  longint ref_sum = 0;
  int     ref_gear = 0;
  int     ref_cycle = 0;
  int     ref_count = 0;
  int     ref_acc = 0;
  int     ref_fine = 0;
  bit     ref_valid = 1'b0;
  int     ref_cycles = 0;
  int     ref_mismatches = 0;
  int     shift_count = 0;
  int     shift_gear[4];
  int     shift_at_window_end = 1;
  longint shift_mean[4];
  longint shift_loaded[4];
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
    bit     shifted;
    if (dut.close) begin
      ref_integ = (longint'(dut.u_regs.preset_fine) << 12) + dut.u_regs.preset_frac;
      ref_gear  = dut.u_regs.preset_gear;
      ref_cycle = 0;
      ref_count = 0;
      ref_sum   = 0;
      ref_acc   = 0;
      ref_fine  = dut.u_regs.preset_fine;
      ref_valid = 1'b1;
    end else if (dut.closed) begin
      e  = !dut.active ? 0 : (dut.early_sampled ? -1 : 1);
      kp = longint'(dut.u_regs.kp_track) * (4 ** (3 - ref_gear));
      ki = longint'(dut.u_regs.ki_track) * (8 ** (3 - ref_gear));
      step = clamp(ref_integ + e * ki);
      shifted = 1'b0;

      // Window end
      if (dut.active) begin
        ref_sum   += step;
        ref_count += dut.early_sampled;
        if (ref_cycle == 63) begin
          if (ref_count >= 24 && ref_count <= 40 && ref_gear < 3) begin
            step    = ref_sum / 64;
            shifted = 1'b1;
            if (shift_count < 4) begin
              shift_gear[shift_count] = ref_gear + 1;
              shift_mean[shift_count] = step;
            end
            shift_count++;
          end
          ref_sum   = 0;
          ref_count = 0;
        end
        ref_cycle = (ref_cycle + 1) % 64;
      end

      // Proportional step and dither
      pi = clamp(step + e * kp);
      ref_acc += int'((pi % 4096) / 16);
      carry    = ref_acc / 256;
      ref_acc  = ref_acc % 256;
      ref_fine = int'(pi / 4096) + carry;
      if (ref_fine > 511)
        ref_fine = 511;
      ref_integ = step;
      if (shifted)
        ref_gear++;
    end else begin
      ref_valid = 1'b0;
    end
  end

  always @(negedge clk) begin
    if (ref_valid && dut.closed) begin
      ref_cycles++;
      if (ref_integ != longint'(dut.u_filter.integ) || ref_gear != int'(dut.gear)
          || ref_fine != int'(fine)) begin
        if (ref_mismatches < 5)
          $display("      mismatch at %0t: integ %0d/%0d gear %0d/%0d fine %0d/%0d", $time,
                   dut.u_filter.integ, ref_integ, dut.gear, ref_gear, fine, ref_fine);
        ref_mismatches++;
      end
    end
  end

  // Gear shifts as seen on the DUT
  logic [1:0] gear_seen = 2'd0;

  always @(negedge clk) begin
    if (dut.closed && !dut.close && dut.gear != gear_seen && dut.gear == gear_seen + 2'd1) begin
      if (shift_count > 0 && shift_count <= 4)
        shift_loaded[shift_count - 1] = dut.u_filter.integ;
      if (dut.u_filter.window_cycle != 6'd0)
        shift_at_window_end = 0;
    end
    gear_seen = dut.gear;
  end

  // Reset and apply
  task automatic reset_dut();
    rst_n = 1'b0;
    model_on = 1'b0;
    early_forced = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  task automatic close_loop(input int preset_fine, input int preset_frac, input int preset_gear);
    write_reg(4'd2, 16'(preset_fine));
    write_reg(4'd3, 16'(preset_frac));
    write_reg(4'd4, 16'(preset_gear));
    write_reg(4'd0, ctrl_word(2, 1, 1'b0, 1'b0));
    ref_mismatches = 0;
    ref_cycles = 0;
    shift_count = 0;
    shift_at_window_end = 1;
    write_reg(4'd0, ctrl_word(2, 1, 1'b1, 1'b0));
  endtask

  // Dither cases: preset integer and fraction
  int  dither_integer[5]  = '{300, 0, 100, 256, 510};
  int  dither_fraction[5] = '{16'h5a3, 16'h010, 16'hff0, 0, 16'h800};

  int  balance_count[4] = '{23, 24, 40, 41};

  // Loop cases: target code, preset code and starting phase in ps
  real loop_target[4] = '{300.37, 300.37, 120.81, 455.5};
  int  loop_preset[4] = '{280, 320, 100, 470};
  real loop_phase[4]  = '{150.0, -150.0, 400.0, -500.0};

  logic [15:0] data;
  int          count;
  int          sum;
  int          lowest;
  int          highest;
  real         phase_low;
  real         phase_high;
  real         fine_mean;
  bit          ok;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Reset values
    rst_n = 1'b0;
    #1;
    ok = (div_rst === 1'b1) && (fine === 9'd256) && (band === 5'd16) && (pd === 1'b0);
    check(ok, "outputs known and at their reset values during reset");
    reset_dut();
    ok = (div_sel === 2'd2) && (div_rst === 1'b1) && (lock === 1'b0) && (lol === 1'b0)
         && (cal_err === 1'b0) && (band === 5'd16) && (fine === 9'd256) && (pd === 1'b0);
    check(ok, "outputs after reset");
    ok = 1'b1;
    read_reg(4'd0, data);  ok &= (data == 16'h0002);
    read_reg(4'd1, data);  ok &= (data == 16'd16);
    read_reg(4'd2, data);  ok &= (data == 16'd256);
    read_reg(4'd3, data);  ok &= (data == 16'd0);
    read_reg(4'd4, data);  ok &= (data == 16'd0);
    read_reg(4'd5, data);  ok &= (data == 16'd874);
    read_reg(4'd6, data);  ok &= (data == 16'd17);
    read_reg(4'd7, data);  ok &= (data == 16'd256);
    read_reg(4'd8, data);  ok &= (data == 16'd0);
    read_reg(4'd9, data);  ok &= (data == 16'd16);
    read_reg(4'd10, data); ok &= (data == 16'd256);
    read_reg(4'd11, data); ok &= (data == 16'd0);
    read_reg(4'd12, data); ok &= (data == 16'd0);
    check(ok, "register reset values");

    // Read-back and ignored writes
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
    read_reg(4'd6, data); ok &= (data == 16'h5678);
    read_reg(4'd7, data); ok &= (data == 16'h01ff);
    check(ok, "read-write registers keep their defined bits");
    for (int addr = 8; addr < 16; addr++)
      write_reg(4'(addr), 16'hffff);
    ok = 1'b1;
    read_reg(4'd8, data);  ok &= (data == 16'd0);
    read_reg(4'd9, data);  ok &= (data == 16'h001f);
    read_reg(4'd10, data); ok &= (data == 16'd256);
    for (int addr = 11; addr < 16; addr++) begin
      read_reg(4'(addr), data);
      ok &= (data == 16'd0);
    end
    check(ok, "writes to read-only and unused addresses are ignored");
    reset_dut();

    // Ratio
    write_reg(4'd0, ctrl_word(0, 0, 1'b0, 1'b0));
    check(div_sel == 2'd0, "ratio 6 selects div_sel 0");
    write_reg(4'd0, ctrl_word(3, 2, 1'b0, 1'b0));
    read_reg(4'd8, data);
    check(div_sel == 2'd0 && data[6] == 1'b1, "ratio write of 3 is refused and flagged in STATUS[6]");
    read_reg(4'd0, data);
    check(data[3:2] == 2'd2 && data[1:0] == 2'd0, "refused ratio write still sets the mode");
    write_reg(4'd0, ctrl_word(1, 0, 1'b0, 1'b0));
    read_reg(4'd8, data);
    check(div_sel == 2'd1 && data[6] == 1'b0, "next valid ratio write clears STATUS[6]");

    // Modes
    write_reg(4'd1, 16'd7);
    write_reg(4'd2, 16'd100);
    write_reg(4'd7, 16'd400);
    write_reg(4'd0, ctrl_word(2, 0, 1'b0, 1'b0));
    @(negedge clk);
    check(fine == 9'd100 && band == 5'd7 && div_rst && !pd, "hold mode drives the preset codes with the divider held");
    write_reg(4'd0, ctrl_word(2, 2, 1'b0, 1'b0));
    @(negedge clk);
    check(fine == 9'd400 && band == 5'd7 && !div_rst, "manual mode drives MANUAL_FINE with the divider running");
    write_reg(4'd0, ctrl_word(2, 1, 1'b1, 1'b1));
    @(negedge clk);
    read_reg(4'd8, data);
    check(pd && div_rst && fine == 9'd100 && data[5] == 1'b0, "power-down request opens the loop and ignores close");
    write_reg(4'd0, ctrl_word(2, 3, 1'b0, 1'b0));
    @(negedge clk);
    check(!pd && div_rst && fine == 9'd100, "mode 3 holds as mode 0");
    reset_dut();

    // Closing the loop
    write_reg(4'd2, 16'd300);
    write_reg(4'd3, 16'h0a00);
    write_reg(4'd4, 16'd2);
    write_reg(4'd0, ctrl_word(2, 1, 1'b0, 1'b0));
    check(div_rst && fine == 9'd300, "preset mode holds the divider before close");
    @(negedge clk);
    reg_addr  = 4'd0;
    reg_wdata = ctrl_word(2, 1, 1'b1, 1'b0);
    reg_we    = 1'b1;
    @(posedge clk);
    #1;
    reg_we = 1'b0;
    check(!div_rst && dut.closed, "div_rst is released on the edge that takes the close write");
    read_reg(4'd8, data);
    ok = (data[5] == 1'b1) && (data[4:3] == 2'd2);
    read_reg(4'd10, data);
    ok &= (data == 16'd300);
    read_reg(4'd0, data);
    ok &= (data[4] == 1'b0) && (data[3:2] == 2'd1);
    check(ok, "close loads integrator and gear, sets STATUS[5] and reads back 0");
    early_forced = 1'b1;
    early_value  = 1'b1;
    repeat (3) @(negedge clk);
    read_reg(4'd10, data);
    ok = (data == 16'd300) && (dut.u_filter.integ == 21'((300 << 12) + 16'h0a00));
    @(negedge clk);
    ok &= (dut.u_filter.integ < 21'((300 << 12) + 16'h0a00));
    check(ok, "filter ignores the two samples taken while the divider was held");
    write_reg(4'd0, ctrl_word(2, 0, 1'b0, 1'b0));
    @(negedge clk);
    check(div_rst && !dut.closed && fine == 9'd300, "hold mode opens the loop and holds the divider");
    early_forced = 1'b0;
    reset_dut();

    // Delta-sigma average
    write_reg(4'd5, 16'd0);
    write_reg(4'd6, 16'd0);
    for (int index = 0; index < 5; index++) begin
      close_loop(dither_integer[index], dither_fraction[index], 3);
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
    reset_dut();

    // Balance limits, with a 64-cycle pattern so every window holds the same count
    foreach (balance_count[index]) begin
      early_pattern = balance_count[index];
      close_loop(200, 0, 0);
      repeat (140) @(negedge clk);
      ok = (balance_count[index] >= 24 && balance_count[index] <= 40);
      if (ok)
        check(dut.gear == 2'd2, $sformatf("windows with %0d early of 64 shift the gear", balance_count[index]));
      else
        check(dut.gear == 2'd0, $sformatf("windows with %0d early of 64 hold the gear", balance_count[index]));
    end
    early_pattern = -1;
    reset_dut();

    // Saturation at both ends
    early_forced = 1'b1;
    early_value  = 1'b0;
    close_loop(500, 0, 0);
    repeat (40) @(negedge clk);
    ok = 1'b1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(negedge clk);
      ok &= (fine == 9'd511) && (dut.u_filter.integ == 21'h1fffff) && (dut.gear == 2'd0);
    end
    read_reg(4'd10, data);
    check(ok && data == 16'd511, "integrator and fine hold at the top without wrapping");
    early_value = 1'b1;
    repeat (300) @(negedge clk);
    ok = 1'b1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(negedge clk);
      ok &= (fine == 9'd0) && (dut.u_filter.integ == 21'd0);
    end
    read_reg(4'd10, data);
    check(ok && data == 16'd0, "integrator and fine hold at zero without wrapping");
    check(ref_mismatches == 0 && ref_cycles > 400,
          $sformatf("reference filter agrees at saturation over %0d cycles", ref_cycles));
    early_forced = 1'b0;
    reset_dut();

    // Closed loop around the DCO model
    for (int index = 0; index < 4; index++) begin
      target      = loop_target[index];
      phase_start = loop_phase[index];
      model_on    = 1'b1;
      close_loop(loop_preset[index], 0, 0);
      count = 0;
      while (dut.gear != 2'd3 && count < 2000) begin
        @(negedge clk);
        count++;
      end
      ok = (shift_count == 3);
      for (int shift = 0; shift < 3 && ok; shift++)
        ok &= (shift_gear[shift] == shift + 1) && (shift_loaded[shift] == shift_mean[shift]);
      check(ok && shift_at_window_end == 1 && dut.gear == 2'd3,
            $sformatf("case %0d gears step 0 to 3 with the window mean loaded (%0d cycles)",
                      index, count));
      repeat (500) @(negedge clk);
      phase_low  = phase;
      phase_high = phase;
      lowest     = fine;
      highest    = fine;
      fine_mean  = 0.0;
      for (int cycle = 0; cycle < 1000; cycle++) begin
        @(negedge clk);
        if (phase < phase_low)  phase_low  = phase;
        if (phase > phase_high) phase_high = phase;
        if (fine < lowest)  lowest  = fine;
        if (fine > highest) highest = fine;
        fine_mean += real'(fine) / 1000.0;
      end
      check(phase_high - phase_low < 10.0 && fine_mean > target - 0.25 && fine_mean < target + 0.25,
            $sformatf("case %0d settles: phase %.1f to %.1f ps, fine %0d to %0d, mean %.3f against %.3f",
                      index, phase_low, phase_high, lowest, highest, fine_mean, target));
      check(ref_mismatches == 0,
            $sformatf("case %0d reference filter agrees over %0d cycles", index, ref_cycles));
      model_on = 1'b0;
      reset_dut();
    end

    if (failed != 0)
      $fatal(1, "unit test failed");
    $finish;
  end

  final
    $display("%0d passed, %0d failed", passed, failed);

  initial begin
    #5ms;
    check(1'b0, "time-out");
    $fatal(1, "unit test timed out");
  end

endmodule
