// Control and status registers
`timescale 1ns / 1ps

module prilok_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  // KP_TRACK and KI_TRACK take fewer bits than the port carries
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  input  logic        status_lock,
  input  logic        status_lol,
  input  logic        status_cal_err,
  input  logic [1:0]  status_gear,
  input  logic        status_closed,
  input  logic        status_bypass,
  input  logic [3:0]  status_state,
  input  logic [1:0]  status_restarts,
  input  logic [4:0]  status_band,
  input  logic [8:0]  status_fine,
  input  logic [9:0]  status_fine_step,
  input  logic [3:0]  status_error,
  input  logic [13:0] status_kp,
  input  logic [9:0]  status_ki,
  input  logic [11:0] status_count,
  input  logic        measuring,

  output logic [1:0]  ratio,
  output logic [1:0]  mode,
  output logic [1:0]  mode_next,
  output logic        power_down,
  output logic        power_down_next,
  output logic        gear_hold,
  output logic        gain_override,
  output logic        close,
  output logic        restart,
  output logic        ratio_write,
  output logic        gear_write,
  output logic [4:0]  preset_band,
  output logic [8:0]  preset_fine,
  output logic [11:0] preset_frac,
  output logic [1:0]  preset_gear,
  output logic [13:0] kp_track,
  output logic [9:0]  ki_track,
  output logic [8:0]  manual_fine
);

  import prilok_pkg::*;

  logic       refused;
  logic [3:0] refused_code;
  logic [3:0] refusal;
  logic       writable;
  logic       ctrl_write;
  logic [1:0] new_ratio;
  logic [1:0] new_mode;

  // Refusal of this write, if any
  assign ctrl_write = reg_we && reg_addr == AddrCtrl;
  assign new_ratio  = reg_wdata[1:0];
  assign new_mode   = reg_wdata[3:2];
  assign refusal = (ctrl_write && new_ratio == 2'd3) ? RefusedRatio
                 : (ctrl_write && new_mode == 2'd3) ? RefusedMode
                 : (ctrl_write && measuring && mode == ModeNormal && new_mode == ModeNormal
                    && new_ratio != ratio) ? RefusedRatioWrite
                 : (reg_we && reg_addr == AddrPresetBand && status_closed) ? RefusedBand
                 : 4'd0;

  assign writable = reg_we && !reg_addr[3] && refusal == 4'd0;

  // Values taken at this edge
  assign mode_next       = (writable && reg_addr == AddrCtrl) ? reg_wdata[3:2] : mode;
  assign power_down_next = (writable && reg_addr == AddrCtrl) ? reg_wdata[5] : power_down;

  // Strobes of an accepted write
  assign close       = writable && reg_addr == AddrCtrl && reg_wdata[4]
                       && reg_wdata[3:2] == ModePreset && !reg_wdata[5];
  assign restart     = writable && reg_addr == AddrCtrl && reg_wdata[8];
  assign ratio_write = writable && reg_addr == AddrCtrl && reg_wdata[1:0] != ratio;
  assign gear_write  = writable && reg_addr == AddrGear;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio         <= Ratio8;
      mode          <= ModeNormal;
      power_down    <= 1'b0;
      gear_hold     <= 1'b0;
      gain_override <= 1'b0;
      preset_band   <= 5'd0;
      preset_fine   <= 9'd256;
      preset_frac   <= 12'd0;
      preset_gear   <= 2'd0;
      kp_track      <= 14'(KpReset);
      ki_track      <= 10'(KiReset);
      manual_fine   <= 9'd0;
      refused       <= 1'b0;
      refused_code  <= 4'd0;
    end else begin
      if (refusal != 4'd0) begin
        refused      <= 1'b1;
        refused_code <= refusal;
      end else if (writable) begin
        refused <= 1'b0;
      end

      if (writable) begin
        case (reg_addr)
          AddrCtrl: begin
            ratio         <= reg_wdata[1:0];
            mode          <= reg_wdata[3:2];
            power_down    <= reg_wdata[5];
            gear_hold     <= reg_wdata[6];
            gain_override <= reg_wdata[7];
          end
          AddrPresetBand: preset_band <= reg_wdata[4:0];
          AddrPresetFine: preset_fine <= reg_wdata[8:0];
          AddrPresetFrac: preset_frac <= reg_wdata[11:0];
          AddrGear:       preset_gear <= reg_wdata[1:0];
          AddrKpTrack:    kp_track    <= reg_wdata[13:0];
          AddrKiTrack:    ki_track    <= reg_wdata[9:0];
          AddrManualFine: manual_fine <= reg_wdata[8:0];
          default: ;
        endcase
      end
    end
  end

  // Reads
  always_comb begin
    case (reg_addr)
      AddrCtrl:       reg_rdata = {8'd0, gain_override, gear_hold, power_down, 1'b0, mode, ratio};
      AddrPresetBand: reg_rdata = {11'd0, preset_band};
      AddrPresetFine: reg_rdata = {7'd0, preset_fine};
      AddrPresetFrac: reg_rdata = {4'd0, preset_frac};
      AddrGear:       reg_rdata = {14'd0, preset_gear};
      AddrKpTrack:    reg_rdata = {2'd0, kp_track};
      AddrKiTrack:    reg_rdata = {6'd0, ki_track};
      AddrManualFine: reg_rdata = {7'd0, manual_fine};
      AddrStatus:     reg_rdata = {2'd0, status_restarts, status_state, status_bypass, refused,
                                   status_closed, status_gear, status_cal_err, status_lol,
                                   status_lock};
      AddrBand:       reg_rdata = {11'd0, status_band};
      AddrFine:       reg_rdata = {7'd0, status_fine};
      AddrFineStep:   reg_rdata = {6'd0, status_fine_step};
      AddrError:      reg_rdata = {8'd0, refused_code, status_error};
      AddrKpUsed:     reg_rdata = {2'd0, status_kp};
      AddrKiUsed:     reg_rdata = {6'd0, status_ki};
      AddrCount:      reg_rdata = {4'd0, status_count};
      default:        reg_rdata = 16'd0;
    endcase
  end

endmodule
