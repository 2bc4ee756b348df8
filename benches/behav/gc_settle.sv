// Settling run: logic and behavioural ring around the transistor reference path
`timescale 1fs/1fs

module gc_settle #(
  parameter int    N = 16,
  parameter int    BAND_PRESET = 16,
  parameter int    FINE_PRESET = 2048,
  parameter int    TRIM_PRESET = 256,
  parameter real   REF_PERIOD_PS = 4000.0,
  parameter real   REF_START_PS = 5000.0,
  parameter real   PERIOD_PS = 250.0,
  parameter int    FINE_REF = 2048,
  parameter real   SLOPE_PS = 0.01,
  parameter real   REFINJ_DELAY_PS = 30.0,
  parameter real   FB_RAMP_PS = 30.0,
  parameter real   DIV_DELAY_PS = 20.0,
  parameter real   APD_FLIP_PS = 0.0,
  parameter real   JITTER_PS = 0.0,
  parameter int    SEED = 1,
  parameter real   START_ERROR_PS = 20.0,
  parameter real   SAMPLE_LEAD_PS = 50.0,
  parameter int    WINDOW_CYCLES = 16,
  parameter int    REPLAY_CYCLES = 0
) (
  input  logic        bb_decision,
  output logic [13:0] drive
);

  localparam real PS = 1000.0;

  logic        ref_clock;
  logic        sample_clock;
  logic        logic_clock;
  logic        rst;
  logic        replaying;
  logic        replay_clock;
  logic [1:0]  replay_decisions;
  logic [1:0]  replay [0:4095];
  logic        fb;
  logic        fb_div;
  logic        apd_decision;
  logic        apd_sampled;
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

  // Sample the detectors at mid-cycle, and clock the logic just after the samples settle.
  // The bang-bang detector's level is taken by a flop outside, so that nothing from the analog
  // side reaches the co-simulation at a time of its own; the aperture detector's decision
  // comes from the ring model and is sampled at the same time.
  always @(ref_clock) sample_clock = !ref_clock;
  always @(sample_clock) logic_clock <= #(SAMPLE_LEAD_PS * PS) sample_clock;
  initial apd_sampled = 1'b0;
  always @(posedge sample_clock) apd_sampled <= apd_decision;

  // Replay the decisions of earlier runs before the reference starts, 2 ps a cycle, so that a
  // run continues a stalled one from the same logic state
  initial begin
    rst = 1'b1;
    replaying = REPLAY_CYCLES > 0;
    replay_clock = 1'b0;
    replay_decisions = 2'b00;
    if (REPLAY_CYCLES > 0) $readmemb("replay.txt", replay, 0, REPLAY_CYCLES - 1);
    #(100.0 * PS) rst = 1'b0;
    for (int k = 0; k < REPLAY_CYCLES; k++) begin
      replay_decisions = replay[k];
      #(1.0 * PS) replay_clock = 1'b1;
      #(1.0 * PS) replay_clock = 1'b0;
    end
    replaying = 1'b0;
  end

  // Logic as it runs in the transistor loop
  loop_logic #(
    .BAND_PRESET(BAND_PRESET),
    .FINE_PRESET(FINE_PRESET),
    .TRIM_PRESET(TRIM_PRESET),
    .N(N)
  ) logic_top (
    .digital_in(replaying ? {replay_clock, replay_decisions, rst, fb_div}
                             : {logic_clock, bb_decision, apd_sampled, rst, fb_div}),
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
    .APD_FLIP_PS(APD_FLIP_PS),
    .JITTER_PS(JITTER_PS),
    .SEED(SEED),
    .CYCLE_OFFSET(REPLAY_CYCLES),
    .START_ERROR_PS(START_ERROR_PS),
    .REF_START_PS(REF_START_PS),
    .REF_PERIOD_PS(REF_PERIOD_PS)
  ) ring (
    .ref_clock(ref_clock),
    .fine(codes[25:14]),
    .fb(fb),
    .fb_div(fb_div),
    .apd_early(apd_decision)
  );

  // Flag the end of the window after trim settles, so that the run can stop there
  int   settled_cycles;
  logic done;
  initial begin
    settled_cycles = 0;
    done = 1'b0;
  end
  always @(posedge logic_top.lck) begin
    if (status[0]) settled_cycles <= settled_cycles + 1;
    if (settled_cycles > WINDOW_CYCLES) done <= 1'b1;
  end

  // Hold trim while replaying, so that the delay line sees one step to the replayed code
  assign drive = {ref_clock, fb, fb_div, sample_clock, done,
                  replaying ? 9'(TRIM_PRESET) : codes[13:5]};

endmodule
