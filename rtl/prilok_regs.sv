// Control and status registers
`timescale 1ns / 1ps

module prilok_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  input  logic        status_lock,
  input  logic        status_lol,
  input  logic        status_cal_err,
  input  logic [1:0]  status_gear,
  input  logic        status_closed,
  input  logic [4:0]  status_band,
  input  logic [8:0]  status_fine,

  output logic [1:0]  ratio,
  output logic [1:0]  mode_next,
  output logic        power_down,
  output logic        power_down_next,
  output logic        close,
  output logic [4:0]  preset_band,
  output logic [8:0]  preset_fine,
  output logic [11:0] preset_frac,
  output logic [1:0]  preset_gear,
  output logic [15:0] kp_track,
  output logic [15:0] ki_track,
  output logic [8:0]  manual_fine
);

  import prilok_pkg::*;

  logic [1:0] mode;
  logic       ratio_refused;
  logic       ctrl_write;

  assign ctrl_write = reg_we && (reg_addr == AddrCtrl);

  // Values taken at this edge
  assign mode_next       = ctrl_write ? reg_wdata[3:2] : mode;
  assign power_down_next = ctrl_write ? reg_wdata[5] : power_down;

  // A close request counts only when the same write selects preset mode
  // and does not power down, so a stray bit 4 cannot start the loop.
  assign close = ctrl_write && reg_wdata[4] && (reg_wdata[3:2] == ModePreset) && !reg_wdata[5];

  // Writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio         <= 2'd2;
      ratio_refused <= 1'b0;
      mode          <= ModeHold;
      power_down    <= 1'b0;
      preset_band   <= 5'd16;
      preset_fine   <= 9'd256;
      preset_frac   <= 12'd0;
      preset_gear   <= 2'd0;
      kp_track      <= 16'd874;
      ki_track      <= 16'd17;
      manual_fine   <= 9'd256;
    end else if (reg_we) begin
      case (reg_addr)
        AddrCtrl: begin
          if (reg_wdata[1:0] == 2'd3) begin
            ratio_refused <= 1'b1;
          end else begin
            ratio         <= reg_wdata[1:0];
            ratio_refused <= 1'b0;
          end
          mode       <= reg_wdata[3:2];
          power_down <= reg_wdata[5];
        end
        AddrPresetBand: preset_band <= reg_wdata[4:0];
        AddrPresetFine: preset_fine <= reg_wdata[8:0];
        AddrPresetFrac: preset_frac <= reg_wdata[11:0];
        AddrPresetGear: preset_gear <= reg_wdata[1:0];
        AddrKpTrack:    kp_track    <= reg_wdata;
        AddrKiTrack:    ki_track    <= reg_wdata;
        AddrManualFine: manual_fine <= reg_wdata[8:0];
        default: ;
      endcase
    end
  end

  // Reads
  always_comb begin
    case (reg_addr)
      AddrCtrl:       reg_rdata = {10'd0, power_down, 1'b0, mode, ratio};
      AddrPresetBand: reg_rdata = {11'd0, preset_band};
      AddrPresetFine: reg_rdata = {7'd0, preset_fine};
      AddrPresetFrac: reg_rdata = {4'd0, preset_frac};
      AddrPresetGear: reg_rdata = {14'd0, preset_gear};
      AddrKpTrack:    reg_rdata = kp_track;
      AddrKiTrack:    reg_rdata = ki_track;
      AddrManualFine: reg_rdata = {7'd0, manual_fine};
      AddrStatus:     reg_rdata = {9'd0, ratio_refused, status_closed, status_gear,
                                   status_cal_err, status_lol, status_lock};
      AddrBand:       reg_rdata = {11'd0, status_band};
      AddrFine:       reg_rdata = {7'd0, status_fine};
      AddrFineStep:   reg_rdata = 16'd0;
      AddrError:      reg_rdata = 16'd0;
      default:        reg_rdata = 16'd0;
    endcase
  end

endmodule
