// Register addresses and modes
`timescale 1ns / 1ps

package prilok_pkg;

  localparam logic [3:0] AddrCtrl       = 4'd0;
  localparam logic [3:0] AddrPresetBand = 4'd1;
  localparam logic [3:0] AddrPresetFine = 4'd2;
  localparam logic [3:0] AddrPresetFrac = 4'd3;
  localparam logic [3:0] AddrPresetGear = 4'd4;
  localparam logic [3:0] AddrKpTrack    = 4'd5;
  localparam logic [3:0] AddrKiTrack    = 4'd6;
  localparam logic [3:0] AddrManualFine = 4'd7;
  localparam logic [3:0] AddrStatus     = 4'd8;
  localparam logic [3:0] AddrBand       = 4'd9;
  localparam logic [3:0] AddrFine       = 4'd10;
  localparam logic [3:0] AddrFineStep   = 4'd11;
  localparam logic [3:0] AddrError      = 4'd12;

  localparam logic [1:0] ModeHold   = 2'd0;
  localparam logic [1:0] ModePreset = 2'd1;
  localparam logic [1:0] ModeManual = 2'd2;

endpackage
