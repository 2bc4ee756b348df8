// gc_ctrl logic top

`timescale 1ps/1ps

module gc_ctrl #(
  parameter logic [4:0]  BAND_PRESET = 5'd16,
  parameter logic [11:0] FINE_PRESET = 12'd2048,
  parameter logic [8:0]  TRIM_PRESET = 9'd256,
  parameter logic [4:0]  N_PRESET = 5'd16,
  parameter bit          WARM_START = 1'b0
) (
  input  logic        lck,
  input  logic        rst,
  input  logic        bb_early,
  input  logic        apd_early,
  input  logic        fb_div,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [4:0]  band,
  output logic [11:0] fine,
  output logic [8:0]  trim,
  output logic [4:0]  n,
  output logic        inj_en,
  output logic [2:0]  state,
  output logic        locked,
  output logic        cal_fail,
  output logic        settled
);

  // Set loop gains in LSB (kp) and eighths of an LSB (ki)
  localparam logic [3:0] KP_WIDE = 4'd8;
  localparam logic [5:0] KI_WIDE = 6'd8;
  localparam logic [3:0] KP_NARROW = 4'd2;
  localparam logic [5:0] KI_NARROW = 6'd1;

  assign band = BAND_PRESET;
  assign n = N_PRESET;
  assign reg_rdata = '0;
  assign state = 3'd4;
  assign locked = 1'b0;
  assign cal_fail = 1'b0;

  // Enable injection at the first lck edge after reset
  always_ff @(posedge lck or posedge rst) begin
    if (rst)
      inj_en <= 1'b0;
    else
      inj_en <= 1'b1;
  end

  // Track in MDLL mode with the narrow gain
  gc_loopf #(
    .FINE_RESET(FINE_PRESET)
  ) loop_filter (
    .lck(lck),
    .rst(rst),
    .bb_early(bb_early),
    .mdll_mode(1'b1),
    .narrow_gear(1'b1),
    .kp_wide(KP_WIDE),
    .ki_wide(KI_WIDE),
    .kp_narrow(KP_NARROW),
    .ki_narrow(KI_NARROW),
    .preset(FINE_PRESET),
    .load(1'b0),
    .fine(fine),
    .integrator(),
    .fine_end()
  );

  // Realign from the wide gear
  gc_trim #(
    .TRIM_RESET(TRIM_PRESET)
  ) realignment (
    .lck(lck),
    .rst(rst),
    .apd_early(apd_early),
    .preset(TRIM_PRESET),
    .load(1'b0),
    .trim(trim),
    .accumulator(),
    .reversals(),
    .narrow_gear(),
    .settled(settled),
    .trim_end()
  );

endmodule
