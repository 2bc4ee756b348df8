// Settling run: logic and behavioural ring around the transistor reference path
`timescale 1fs/1fs

module gc_settle #(
  parameter int    N = 16,
  parameter int    BAND_PRESET = 16,
  parameter int    FINE_PRESET = 2048,
  parameter int    TRIM_PRESET = 256,
  parameter real   REF_PERIOD_PS = 4000.0,
  parameter real   REF_START_PS = 1000.0,
  parameter real   PERIOD_PS = 250.0,
  parameter int    FINE_REF = 2048,
  parameter real   SLOPE_PS = 0.01,
  parameter real   REFINJ_DELAY_PS = 30.0,
  parameter real   FB_RAMP_PS = 30.0,
  parameter real   DIV_DELAY_PS = 20.0,
  parameter real   START_ERROR_PS = 20.0
) (
  input  logic [3:0]  digital_in,
  output logic [12:0] drive
);

  localparam real PS = 1000.0;

  logic        ref_clock;
  logic        fb;
  logic        fb_div;
  logic        apw;
  logic [25:0] codes;
  logic [6:0]  status;

  // Reference clock
  initial begin
    ref_clock = 1'b0;
    #(REF_START_PS * PS);
    forever begin
      ref_clock = 1'b1;
      #(REF_PERIOD_PS / 2.0 * PS);
      ref_clock = 1'b0;
      #(REF_PERIOD_PS / 2.0 * PS);
    end
  end

  // Logic as it runs in the transistor loop
  loop_logic #(
    .BAND_PRESET(BAND_PRESET),
    .FINE_PRESET(FINE_PRESET),
    .TRIM_PRESET(TRIM_PRESET),
    .N(N)
  ) logic_top (
    .digital_in(digital_in),
    .codes(codes),
    .status(status)
  );

  // Ring and divider fitted at the corner
  gc_ring_model #(
    .N(N),
    .PERIOD_PS(PERIOD_PS),
    .FINE_REF(FINE_REF),
    .SLOPE_PS(SLOPE_PS),
    .REFINJ_DELAY_PS(REFINJ_DELAY_PS),
    .FB_RAMP_PS(FB_RAMP_PS),
    .DIV_DELAY_PS(DIV_DELAY_PS),
    .START_ERROR_PS(START_ERROR_PS)
  ) ring (
    .ref_clock(ref_clock),
    .fine(codes[25:14]),
    .fb(fb),
    .fb_div(fb_div),
    .apw(apw)
  );

  assign drive = {ref_clock, fb, fb_div, apw, codes[13:5]};

endmodule
