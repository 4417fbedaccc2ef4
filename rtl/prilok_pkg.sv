// Shared constants of the loop logic
`timescale 1ns / 1ps

package prilok_pkg;

  // Register addresses
  localparam logic [3:0] AddrCtrl       = 4'd0;
  localparam logic [3:0] AddrPresetBand = 4'd1;
  localparam logic [3:0] AddrPresetFine = 4'd2;
  localparam logic [3:0] AddrPresetFrac = 4'd3;
  localparam logic [3:0] AddrGear       = 4'd4;
  localparam logic [3:0] AddrKpTrack    = 4'd5;
  localparam logic [3:0] AddrKiTrack    = 4'd6;
  localparam logic [3:0] AddrManualFine = 4'd7;
  localparam logic [3:0] AddrStatus     = 4'd8;
  localparam logic [3:0] AddrBand       = 4'd9;
  localparam logic [3:0] AddrFine       = 4'd10;
  localparam logic [3:0] AddrFineStep   = 4'd11;
  localparam logic [3:0] AddrError      = 4'd12;
  localparam logic [3:0] AddrKpUsed     = 4'd13;
  localparam logic [3:0] AddrKiUsed     = 4'd14;
  localparam logic [3:0] AddrCount      = 4'd15;

  // Modes
  localparam logic [1:0] ModeNormal = 2'd0;
  localparam logic [1:0] ModePreset = 2'd1;
  localparam logic [1:0] ModeManual = 2'd2;

  // Divider codes
  localparam logic [1:0] Ratio6 = 2'd0;
  localparam logic [1:0] Ratio8 = 2'd2;

  // Error codes
  localparam logic [3:0] ErrorNone      = 4'd0;
  localparam logic [3:0] ErrorBandEnd   = 4'd1;
  localparam logic [3:0] ErrorExhausted = 4'd2;
  localparam logic [3:0] ErrorStep      = 4'd3;

  // Refused writes
  localparam logic [3:0] RefusedRatio      = 4'd1;
  localparam logic [3:0] RefusedMode       = 4'd2;
  localparam logic [3:0] RefusedBand       = 4'd3;
  localparam logic [3:0] RefusedRatioWrite = 4'd4;

  // Sequencer states, as read in STATUS
  typedef enum logic [3:0] {
    StateOff          = 4'd0,
    StatePowerUp      = 4'd1,
    StateSearch       = 4'd2,
    StateCalibrate    = 4'd3,
    StateCompute      = 4'd4,
    StateClose        = 4'd5,
    StateAcquire      = 4'd6,
    StateLocked       = 4'd7,
    StateRatioChange  = 4'd8,
    StateStopped      = 4'd9,
    StatePreset       = 4'd10,
    StatePresetClosed = 4'd11,
    StateManual       = 4'd12
  } state_t;

  // Tracking gains at ratios 6, 7 and 8 from the calibration count difference D:
  // kp = KpTime x N / D and ki = KiTime x N / (10 D), in 2^-12 of a fine LSB.
  // scripts/set_tracking_step.py writes these six from the model's step search.
  localparam int KpTime6 = 5559;
  localparam int KpTime7 = 5559;
  localparam int KpTime8 = 5559;
  localparam int KiTime6 = 1379;
  localparam int KiTime7 = 1271;
  localparam int KiTime8 = 1317;

  function automatic int kp_time(input logic [1:0] ratio_code);
    return ratio_code == 2'd0 ? KpTime6 : ratio_code == 2'd1 ? KpTime7 : KpTime8;
  endfunction

  function automatic int ki_time(input logic [1:0] ratio_code);
    return ratio_code == 2'd0 ? KiTime6 : ratio_code == 2'd1 ? KiTime7 : KiTime8;
  endfunction

  // A calibration count difference below StepLow fails the calibration, which
  // keeps kp within KpWidth bits and ki within KiWidth bits at ratio 8 for any
  // KpTime up to 16383 and KiTime up to 10234. About 21 counts are expected.
  localparam int StepLow  = 8;
  localparam int KpWidth  = 14;
  localparam int KiWidth  = 10;
  localparam int StepTypical = 21;
  localparam int KpReset  = (KpTime8 * 8 + StepTypical / 2) / StepTypical;
  localparam int KiReset  = (KiTime8 * 8 + 5 * StepTypical) / (10 * StepTypical);

  // Sequence lengths in reference cycles
  localparam int PowerUpCycles = 32;
  localparam int SettleCycles  = 4;
  localparam int MaskCycles    = 256;
  localparam int OneSidedLimit = 256;
  localparam int AcquireLimit  = 2048;

  // At ratio 6 the detector jitter is 15 to 19 ps rms and the integral step
  // small, so a locked loop on the budget's noise makes one-sided runs of up to
  // about 170 decisions while the integrator follows the ring's slow frequency
  // noise. The one-sided rule therefore waits 256 decisions, and a slip of more
  // than one period is flagged sooner by the count.

  // Integrator means of two lock windows may differ by this much (2^-12 LSB).
  // A window's mean code is off by the change of phase error across it over
  // 64 cycles, so with the budget's worst-corner detector jitter of 12 ps rms two
  // windows differ by sqrt(6) x 12 / 64 = 0.46 ps rms, and by 0.49 ps with the
  // proportional steps. At 3.3 sigma and the smallest fine step expected (D of 15
  // at ratio 8, 1.96 ps a code) that is 0.83 LSB.
  localparam int LockLimit = 3400;

  // No run of equal decisions in the lock windows may reach this length. A
  // loop slipping one period in more than 128 cycles makes runs of half the
  // slip period, and faster slips show in the count.
  localparam int LockRunLimit = 64;

  // Fine-code guard and the acquisition code range
  localparam int GuardCodes = 8;
  localparam int CodeLow    = 171;
  localparam int CodeHigh   = 341;

endpackage
