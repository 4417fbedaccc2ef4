// Loop logic of the Prilok clock, clocked by ref_clk.
// The sequencer brings the DCO to its band and preset code and closes the loop,
// and the filter then takes each detector decision at the next edge and
// registers the dithered fine code at that same edge. Only the feedback counter
// runs on fb_clk. The register port chooses normal, preset or manual operation.
`timescale 1ns / 1ps

module prilok_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb_clk,
  input  logic        early,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [4:0]  band,
  output logic [8:0]  fine,
  output logic        filter_bypass,
  output logic [1:0]  div_sel,
  output logic        div_rst,
  output logic        pd,
  output logic        lock,
  output logic        lol,
  output logic        cal_err
);

  import prilok_pkg::*;

  logic        rst_sync_n;

  // Registers
  logic [1:0]  ratio;
  logic [1:0]  mode;
  logic [1:0]  mode_next;
  logic        power_down_next;
  logic        gear_hold;
  logic        gain_override;
  logic        close;
  logic        restart;
  logic        ratio_write;
  logic        gear_write;
  logic [4:0]  preset_band;
  logic [8:0]  preset_fine;
  logic [11:0] preset_frac;
  logic [1:0]  preset_gear;
  logic [13:0] kp_track;
  logic [9:0]  ki_track;
  logic [8:0]  manual_fine;

  // Sequencer
  logic [8:0]  fine_open;
  logic        closed;
  logic        active;
  logic        filter_load;
  logic [20:0] filter_preset;
  logic [1:0]  filter_gear;
  logic        gear_set;
  logic [13:0] kp_use;
  logic [9:0]  ki_use;
  state_t      state;
  logic        measuring;
  logic [1:0]  restarts;
  logic [9:0]  fine_step;
  logic [3:0]  error_code;
  logic [11:0] count_last;

  // Filter and dither
  logic [11:0] edges;
  logic [8:0]  integ_integer;
  logic [1:0]  gear;
  logic        shift;
  logic        window_end;
  logic [20:0] window_mean;
  logic [8:0]  dsm_code;
  logic [8:0]  fine_loop;

  prilok_reset_sync u_reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  prilok_regs u_regs (
    .clk              (clk),
    .rst_n            (rst_sync_n),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_we           (reg_we),
    .reg_rdata        (reg_rdata),
    .status_lock      (lock),
    .status_lol       (lol),
    .status_cal_err   (cal_err),
    .status_gear      (gear),
    .status_closed    (closed),
    .status_bypass    (filter_bypass),
    .status_state     (state),
    .status_restarts  (restarts),
    .status_band      (band),
    .status_fine      (closed ? integ_integer : fine),
    .status_fine_step (fine_step),
    .status_error     (error_code),
    .status_kp        (kp_use),
    .status_ki        (ki_use),
    .status_count     (count_last),
    .measuring        (measuring),
    .ratio            (ratio),
    .mode             (mode),
    .mode_next        (mode_next),
    .power_down       (pd),
    .power_down_next  (power_down_next),
    .gear_hold        (gear_hold),
    .gain_override    (gain_override),
    .close            (close),
    .restart          (restart),
    .ratio_write      (ratio_write),
    .gear_write       (gear_write),
    .preset_band      (preset_band),
    .preset_fine      (preset_fine),
    .preset_frac      (preset_frac),
    .preset_gear      (preset_gear),
    .kp_track         (kp_track),
    .ki_track         (ki_track),
    .manual_fine      (manual_fine)
  );

  prilok_fb_counter u_counter (
    .clk    (clk),
    .rst_n  (rst_sync_n),
    .fb_clk (fb_clk),
    .edges  (edges)
  );

  prilok_sequencer u_sequencer (
    .clk             (clk),
    .rst_n           (rst_sync_n),
    .ratio           (ratio),
    .mode            (mode),
    .mode_next       (mode_next),
    .power_down_next (power_down_next),
    .gear_hold       (gear_hold),
    .gain_override   (gain_override),
    .close           (close),
    .restart         (restart),
    .ratio_write     (ratio_write),
    .gear_write      (gear_write),
    .preset_band     (preset_band),
    .preset_fine     (preset_fine),
    .preset_frac     (preset_frac),
    .preset_gear     (preset_gear),
    .kp_track        (kp_track),
    .ki_track        (ki_track),
    .manual_fine     (manual_fine),
    .early           (early),
    .edges           (edges),
    .integ_integer   (integ_integer),
    .gear            (gear),
    .shift           (shift),
    .window_end      (window_end),
    .window_mean     (window_mean),
    .band            (band),
    .fine_open       (fine_open),
    .div_sel         (div_sel),
    .div_rst         (div_rst),
    .filter_bypass   (filter_bypass),
    .closed          (closed),
    .active          (active),
    .filter_load     (filter_load),
    .filter_preset   (filter_preset),
    .filter_gear     (filter_gear),
    .gear_set        (gear_set),
    .kp_use          (kp_use),
    .ki_use          (ki_use),
    .lock            (lock),
    .lol             (lol),
    .cal_err         (cal_err),
    .state           (state),
    .measuring       (measuring),
    .restarts        (restarts),
    .fine_step       (fine_step),
    .error_code      (error_code),
    .count_last      (count_last)
  );

  // The filter takes early straight from the detector's SR latch, which holds
  // the decision for the whole cycle, so fine answers at the next edge.
  prilok_loop_filter u_filter (
    .clk            (clk),
    .rst_n          (rst_sync_n),
    .load           (filter_load),
    .preset_integ   (filter_preset),
    .preset_gear    (filter_gear),
    .gear_set       (gear_set),
    .gear_value     (reg_wdata[1:0]),
    .gear_hold      (gear_hold),
    .active         (active),
    .early          (early),
    .kp_track       (kp_use),
    .ki_track       (ki_use),
    .integ_integer  (integ_integer),
    .code           (dsm_code),
    .gear           (gear),
    .shift          (shift),
    .window_end     (window_end),
    .window_mean    (window_mean)
  );

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      fine_loop <= 9'd256;
    else if (filter_load)
      fine_loop <= filter_preset[20:12];
    else if (active)
      fine_loop <= dsm_code;
  end

  // DAC fine code
  assign fine = closed ? fine_loop : fine_open;

endmodule
