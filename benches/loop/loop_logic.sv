// Loop logic as the transient benches see it, preset through its register port
`timescale 1ps/1ps

module loop_logic (
  input  logic [2:0]  pins_in,
  output logic [20:0] pins_out
);

  localparam int Words = 10;

  localparam logic [3:0] AddrCtrl       = 4'd0;
  localparam logic [3:0] AddrPresetBand = 4'd1;
  localparam logic [3:0] AddrPresetFine = 4'd2;
  localparam logic [3:0] AddrPresetFrac = 4'd3;
  localparam logic [3:0] AddrPresetGear = 4'd4;
  localparam logic [3:0] AddrKpTrack    = 4'd5;
  localparam logic [3:0] AddrKiTrack    = 4'd6;
  localparam logic [3:0] AddrStatus     = 4'd8;

  localparam logic [15:0] ModePreset = 16'd1 << 2;
  localparam logic [15:0] Close      = 16'd1 << 4;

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
  logic        lock;
  logic        lol;
  logic        cal_err;

  logic [15:0] preset [0:Words-1];
  logic [15:0] cycle;
  logic [15:0] track_cycles;
  logic [1:0]  gear;
  logic        closed;
  logic        done;

  assign {early, fb_clk, ref_clk} = pins_in;
  assign pins_out = {band, fine, div_sel, div_rst, pd, gear, done};

  // Preset words, one a line in this order:
  // ratio code, band, fine, fraction, gear, kp, ki, reset cycles, close cycle, tracking cycles
  initial begin
    for (int i = 0; i < Words; i++)
      preset[i] = 16'hxxxx;
    $readmemh("loop_preset.hex", preset);
    for (int i = 0; i < Words; i++)
      if ($isunknown(preset[i])) begin
        $display("loop_logic: error: loop_preset.hex is missing or has no word %0d", i);
        $finish;
      end
    $display("loop_logic: preset ratio %0d band %0d fine %0d frac %0d gear %0d kp %0d ki %0d close at %0d",
             preset[0], preset[1], preset[2], preset[3], preset[4], preset[5], preset[6], preset[8]);
  end

  prilok_logic u_logic (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .fb_clk    (fb_clk),
    .early     (early),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .band      (band),
    .fine      (fine),
    .div_sel   (div_sel),
    .div_rst   (div_rst),
    .pd        (pd),
    .lock      (lock),
    .lol       (lol),
    .cal_err   (cal_err)
  );

  // Status is read on every cycle without a write, and the read is
  // combinational, so the gear bits follow each clock edge.
  assign gear   = (reg_addr == AddrStatus) ? reg_rdata[4:3] : 2'd0;
  assign closed = (reg_addr == AddrStatus) && reg_rdata[5];

  // Register sequence, starting once the reset synchroniser has let go
  initial begin
    rst_n     = 1'b0;
    cycle     = 16'd0;
    reg_we    = 1'b0;
    reg_addr  = AddrStatus;
    reg_wdata = 16'd0;
  end

  always @(posedge ref_clk) begin
    cycle <= cycle + 16'd1;
    if (cycle + 16'd1 >= preset[7])
      rst_n <= 1'b1;

    reg_we    <= 1'b1;
    reg_addr  <= AddrStatus;
    reg_wdata <= 16'd0;
    case (cycle + 16'd1 - preset[7])
      16'd4:  begin reg_addr <= AddrCtrl;       reg_wdata <= ModePreset | preset[0]; end
      16'd5:  begin reg_addr <= AddrPresetBand; reg_wdata <= preset[1]; end
      16'd6:  begin reg_addr <= AddrPresetFine; reg_wdata <= preset[2]; end
      16'd7:  begin reg_addr <= AddrPresetFrac; reg_wdata <= preset[3]; end
      16'd8:  begin reg_addr <= AddrPresetGear; reg_wdata <= preset[4]; end
      16'd9:  begin reg_addr <= AddrKpTrack;    reg_wdata <= preset[5]; end
      16'd10: begin reg_addr <= AddrKiTrack;    reg_wdata <= preset[6]; end
      default: reg_we <= 1'b0;
    endcase
    if (cycle + 16'd1 == preset[8]) begin
      reg_we    <= 1'b1;
      reg_addr  <= AddrCtrl;
      reg_wdata <= ModePreset | Close | preset[0];
    end
  end

  // Tracking cycles, counted once the loop is closed in the last gear
  initial track_cycles = 16'd0;
  assign done = (track_cycles >= preset[9]);

  always @(posedge ref_clk)
    if (closed && gear == 2'd3 && !done)
      track_cycles <= track_cycles + 16'd1;

endmodule
