// Loop logic as the transient benches see it, preset through its register port
`timescale 1ps/1ps

module loop_logic (
  input  logic [2:0]  pins_in,
  output logic [22:0] pins_out
);

  localparam int Words = 18;

  localparam logic [3:0] AddrCtrl       = 4'd0;
  localparam logic [3:0] AddrPresetBand = 4'd1;
  localparam logic [3:0] AddrPresetFine = 4'd2;
  localparam logic [3:0] AddrPresetFrac = 4'd3;
  localparam logic [3:0] AddrGear       = 4'd4;
  localparam logic [3:0] AddrKpTrack    = 4'd5;
  localparam logic [3:0] AddrKiTrack    = 4'd6;
  localparam logic [3:0] AddrStatus     = 4'd8;
  localparam logic [3:0] AddrFine       = 4'd10;

  localparam logic [15:0] ModePreset = 16'd1 << 2;
  localparam logic [15:0] Close      = 16'd1 << 4;
  localparam logic [15:0] GearHold   = 16'd1 << 6;

  logic        ref_clk;
  logic        fb_clk;
  logic        early;

  logic        rst_n;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;

  logic [4:0]  band;
  logic [8:0]  fine;
  logic [1:0]  div_sel;
  logic        div_rst;
  logic        pd;
  logic        filter_bypass;
  logic        lock;
  logic        lol;
  logic        cal_err;

  logic [15:0] preset [0:Words-1];
  logic [15:0] ctrl;
  logic [15:0] cycle;
  logic [15:0] track_cycles;
  logic [15:0] status;
  logic [1:0]  gear;
  logic        closed;
  logic        gear_written;
  logic        gear_due;
  logic [1:0]  gear_next;
  logic        write_taken;
  logic signed [15:0] lower_steps;
  logic [15:0] lower_cycles;
  logic        lower_due;
  logic        track_turned;
  logic        last_early;
  logic [15:0] turned_cycles;
  logic signed [31:0] preset_units;
  logic signed [31:0] step_units;
  logic signed [31:0] distance;
  logic signed [31:0] steps_now;
  logic signed [31:0] steps_next;
  logic        done;

  assign {early, fb_clk, ref_clk} = pins_in;
  assign pins_out = {band, fine, div_sel, div_rst, pd, filter_bypass, gear, lock, done};

  // Preset words, one a line in this order: ratio code, band, fine, fraction,
  // starting gear, kp, ki, reset cycles, close cycle, tracking cycles, gear hold,
  // first and last cycle of the first GEAR write, the last gear written, fewest
  // and most cycles in each gear between, tracking cycles counted from the first
  // change of decision (1) or from the gear's start (0), and the tracking cycles'
  // guard
  initial begin
    for (int i = 0; i < Words; i++)
      preset[i] = 16'hxxxx;
    $readmemh("loop_preset.hex", preset);
    for (int i = 0; i < Words; i++)
      if ($isunknown(preset[i])) begin
        $display("loop_logic: error: loop_preset.hex is missing or has no word %0d", i);
        $finish;
      end
    $display("loop_logic: preset ratio %0d band %0d fine %0d frac %0d gear %0d kp %0d ki %0d close at %0d hold %0d",
             preset[0], preset[1], preset[2], preset[3], preset[4], preset[5], preset[6],
             preset[8], preset[10]);
  end

  assign ctrl = ModePreset | (preset[10] != 16'd0 ? GearHold : 16'd0) | preset[0];

  prilok_logic u_logic (
    .clk           (ref_clk),
    .rst_n         (rst_n),
    .fb_clk        (fb_clk),
    .early         (early),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .band          (band),
    .fine          (fine),
    .filter_bypass (filter_bypass),
    .div_sel       (div_sel),
    .div_rst       (div_rst),
    .pd            (pd),
    .lock          (lock),
    .lol           (lol),
    .cal_err       (cal_err)
  );

  // Two reads a cycle on the combinational read port. FINE is addressed while
  // ref_clk is high and taken at the falling edge, STATUS while it is low and
  // taken at the rising edge, so a write is presented from the falling edge
  // to the rising edge that takes it (STATUS is then not read in that cycle).
  initial begin
    rst_n        = 1'b0;
    cycle        = 16'd0;
    reg_we       = 1'b0;
    reg_addr     = AddrStatus;
    reg_wdata    = 16'd0;
    status       = 16'd0;
    gear_written = 1'b0;
    gear_next    = 2'd0;
    write_taken  = 1'b0;
    lower_steps  = 16'sd0;
    lower_cycles = 16'd0;
  end

  assign gear   = status[4:3];
  assign closed = status[5];

  // The GEAR write waits from its first cycle for the edge after which the
  // integrator is back at the preset, and is made at its last cycle in any
  // case. Writing the tracking gear with the integrator a few held-gear steps
  // off would leave a drift that the tracking gear takes hundreds of cycles to
  // remove. In the held gear the integrator is the preset plus a whole number
  // of integral steps, each over one fine LSB, so FINE gives that number, and
  // the decision in the latch gives the step that the filter takes at the edge
  // of the write, which still uses the held gear.
  assign preset_units = {preset[2], 12'd0} + {16'd0, preset[3]};
  assign step_units   = {16'd0, preset[6]} << (5'd9 - 5'd3 * {3'd0, preset[4][1:0]});
  assign distance     = {reg_rdata, 12'd0} + 32'sd2048 - preset_units;
  assign steps_now    = distance >= 0 ? (distance + step_units / 2) / step_units
                                      : -((-distance + step_units / 2) / step_units);
  assign steps_next   = steps_now + (early ? -32'sd1 : 32'sd1);

  assign gear_due = !gear_written && preset[11] != 16'd0 && cycle >= preset[11] &&
                    ((reg_addr == AddrFine && steps_next == 0) || cycle >= preset[12]);

  // Gears between the first write and the last. No register loads the
  // integrator while the loop is closed, so each write waits, from the gear's
  // fewest cycles, for the edge after which the integrator is back where the
  // gear found it. The decisions since the write give that exactly, because
  // the filter steps at every edge and the 4x integral step is below FINE's
  // resolution.
  assign lower_due = gear_written && gear_next != 2'd0 && !write_taken &&
                     ((lower_cycles + 16'd1 >= preset[14] &&
                       lower_steps + (early ? -16'sd1 : 16'sd1) == 16'sd0) ||
                      lower_cycles + 16'd1 >= preset[15]);

  // The write's own edge still takes the old gear's step
  always @(posedge ref_clk)
    if (write_taken) begin
      write_taken  <= 1'b0;
      lower_steps  <= 16'sd0;
      lower_cycles <= 16'd0;
    end else if (gear_written) begin
      lower_steps  <= lower_steps + (early ? -16'sd1 : 16'sd1);
      lower_cycles <= lower_cycles + 16'd1;
    end

  always @(posedge ref_clk) begin
    if (reg_addr == AddrStatus)
      status <= reg_rdata;
    cycle <= cycle + 16'd1;
    if (cycle + 16'd1 >= preset[7])
      rst_n <= 1'b1;
    reg_we    <= 1'b0;
    reg_addr  <= AddrFine;
    reg_wdata <= 16'd0;
  end

  always @(negedge ref_clk) begin
    reg_we     <= 1'b1;
    reg_addr   <= AddrStatus;
    case (cycle - preset[7])
      16'd2: begin reg_addr <= AddrCtrl;       reg_wdata <= ctrl; end
      16'd3: begin reg_addr <= AddrPresetBand; reg_wdata <= preset[1]; end
      16'd4: begin reg_addr <= AddrPresetFine; reg_wdata <= preset[2]; end
      16'd5: begin reg_addr <= AddrPresetFrac; reg_wdata <= preset[3]; end
      16'd6: begin reg_addr <= AddrGear;       reg_wdata <= preset[4]; end
      16'd7: begin reg_addr <= AddrKpTrack;    reg_wdata <= preset[5]; end
      16'd8: begin reg_addr <= AddrKiTrack;    reg_wdata <= preset[6]; end
      default: reg_we <= 1'b0;
    endcase
    if (cycle == preset[8]) begin
      reg_we    <= 1'b1;
      reg_addr  <= AddrCtrl;
      reg_wdata <= ctrl | Close;
    end
    if (gear_due) begin
      reg_we       <= 1'b1;
      reg_addr     <= AddrGear;
      reg_wdata    <= next_gear(preset[4][1:0]);
      gear_written <= 1'b1;
      gear_next    <= next_gear(preset[4][1:0]) == preset[13][1:0] ? 2'd0
                                                                   : next_gear(preset[4][1:0]) + 2'd1;
      write_taken  <= 1'b1;
      $display("loop_logic: gear %0d written at ref edge %0d", next_gear(preset[4][1:0]), cycle);
    end else if (lower_due) begin
      reg_we      <= 1'b1;
      reg_addr    <= AddrGear;
      reg_wdata   <= {14'd0, gear_next};
      gear_next   <= gear_next == preset[13][1:0] ? 2'd0 : gear_next + 2'd1;
      write_taken <= 1'b1;
      $display("loop_logic: gear %0d written at ref edge %0d", gear_next, cycle);
    end
  end

  // With gears between, the first write goes one gear down, and a last gear
  // written at once is the only write. gear_next reads 0 once the last is in.
  function automatic logic [1:0] next_gear(input logic [1:0] from);
    if (preset[14] == 16'd0 || from >= preset[13][1:0])
      return preset[13][1:0];
    return from + 2'd1;
  endfunction

  // Tracking cycles, counted once the loop is closed in the last gear, or from
  // the first change of decision there, with a guard on the whole gear. The
  // turn is counted against the gear's second decision, because the wave's
  // gear bits, from which the measurement starts, follow the write a cycle late.
  initial begin
    track_cycles  = 16'd0;
    turned_cycles = 16'd0;
    track_turned  = 1'b0;
    last_early    = 1'b0;
  end
  assign done = preset[16] != 16'd0 ? (turned_cycles >= preset[9] || track_cycles >= preset[17])
                                    : track_cycles >= preset[9];

  always @(posedge ref_clk)
    if (closed && gear == 2'd3 && !done) begin
      track_cycles <= track_cycles + 16'd1;
      last_early   <= early;
      if (track_cycles > 16'd1 && early != last_early)
        track_turned <= 1'b1;
      if (track_turned)
        turned_cycles <= turned_cycles + 16'd1;
    end

endmodule
