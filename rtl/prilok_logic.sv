// Loop logic of the Prilok clock, clocked by ref_clk.
// The register block sets the mode. In hold and preset modes the DAC takes the
// preset codes and the divider is held, and a close request in preset mode
// loads the filter, releases the divider and closes the loop. In manual mode
// the DAC takes the manual fine code with the divider running and the loop open.
`timescale 1ns / 1ps

module prilok_logic (
  input  logic        clk,
  input  logic        rst_n,
  /* verilator lint_off UNUSEDSIGNAL */
  // The feedback counter of the band search is not in this revision
  input  logic        fb_clk,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        early,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [4:0]  band,
  output logic [8:0]  fine,
  output logic [1:0]  div_sel,
  output logic        div_rst,
  output logic        pd,
  output logic        lock,
  output logic        lol,
  output logic        cal_err
);

  import prilok_pkg::*;

  logic        rst_sync_n;

  logic [1:0]  mode_next;
  logic        power_down_next;
  logic        close;
  logic [4:0]  preset_band;
  logic [8:0]  preset_fine;
  logic [11:0] preset_frac;
  logic [1:0]  preset_gear;
  logic [15:0] kp_track;
  logic [15:0] ki_track;
  logic [8:0]  manual_fine;

  logic        early_sampled;
  logic        closed;
  logic        closed_next;
  logic [1:0]  armed;
  logic        active;

  logic [8:0]  integ_integer;
  logic [8:0]  level_integer;
  logic [7:0]  level_fraction;
  logic [1:0]  gear;
  logic [8:0]  dsm_code;

  // Lock, loss of lock and calibration error are held low in this revision,
  // which has no band search, calibration or lock detector.
  assign lock    = 1'b0;
  assign lol     = 1'b0;
  assign cal_err = 1'b0;

  prilok_reset_sync u_reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  prilok_regs u_regs (
    .clk             (clk),
    .rst_n           (rst_sync_n),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_we          (reg_we),
    .reg_rdata       (reg_rdata),
    .status_lock     (lock),
    .status_lol      (lol),
    .status_cal_err  (cal_err),
    .status_gear     (gear),
    .status_closed   (closed),
    .status_band     (band),
    .status_fine     (integ_integer),
    .ratio           (div_sel),
    .mode_next       (mode_next),
    .power_down      (pd),
    .power_down_next (power_down_next),
    .close           (close),
    .preset_band     (preset_band),
    .preset_fine     (preset_fine),
    .preset_frac     (preset_frac),
    .preset_gear     (preset_gear),
    .kp_track        (kp_track),
    .ki_track        (ki_track),
    .manual_fine     (manual_fine)
  );

  assign band = preset_band;

  // The detector latch holds its decision for a whole cycle, so one flop
  // samples it, and the fine code answers on the second edge after a decision.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      early_sampled <= 1'b0;
    else
      early_sampled <= early;
  end

  // Loop state
  always_comb begin
    if (close)
      closed_next = 1'b1;
    else if (mode_next != ModePreset || power_down_next)
      closed_next = 1'b0;
    else
      closed_next = closed;
  end

  // The first two samples after closing belong to decisions taken while the
  // divider was held, so the filter waits for them to pass.
  assign active = closed && armed[1] && !close;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      closed  <= 1'b0;
      armed   <= 2'b00;
      div_rst <= 1'b1;
    end else begin
      closed  <= closed_next;
      armed   <= close ? 2'b00 : {armed[0], 1'b1};
      div_rst <= !closed_next && (mode_next != ModeManual);
    end
  end

  prilok_loop_filter u_filter (
    .clk            (clk),
    .rst_n          (rst_sync_n),
    .load           (close),
    .preset_integ   ({preset_fine, preset_frac}),
    .preset_gear    (preset_gear),
    .active         (active),
    .early          (early_sampled),
    .kp_track       (kp_track),
    .ki_track       (ki_track),
    .integ_integer  (integ_integer),
    .level_integer  (level_integer),
    .level_fraction (level_fraction),
    .gear           (gear)
  );

  prilok_dsm u_dsm (
    .clk            (clk),
    .rst_n          (rst_sync_n),
    .clear          (close),
    .advance        (closed),
    .level_integer  (level_integer),
    .level_fraction (level_fraction),
    .code           (dsm_code)
  );

  // DAC fine code
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      fine <= 9'd256;
    else if (close)
      fine <= preset_fine;
    else if (closed_next)
      fine <= dsm_code;
    else if (mode_next == ModeManual)
      fine <= manual_fine;
    else
      fine <= preset_fine;
  end

endmodule
