// Behavioural ring and divider
`timescale 1fs/1fs

module gc_ring_model #(
  parameter int  N = 16,
  parameter real PERIOD_PS = 250.0,
  parameter int  FINE_REF = 2048,
  parameter real SLOPE_PS = 0.01,
  parameter real REFINJ_DELAY_PS = 30.0,
  parameter real FB_RAMP_PS = 30.0,
  parameter real DIV_DELAY_PS = 20.0,
  parameter real START_ERROR_PS = 20.0,
  parameter real REF_START_PS = 5000.0
) (
  input  logic        ref_clock,
  input  logic [11:0] fine,
  output logic        fb,
  output logic        fb_div,
  output logic        apw
);

  // Delays are written in ps; the module runs in fs so that the co-simulation's tick is 1 fs
  localparam real PS = 1000.0;

  integer log_file;
  bit     odd_cycle;
  event   inject_even, inject_odd;

  // Period at the present fine code, fitted about FINE_REF at the corner; a higher code is slower
  function automatic real period_ps();
    return PERIOD_PS + SLOPE_PS * (real'(fine) - real'(FINE_REF));
  endfunction

  initial begin
    fb = 1'b0;
    fb_div = 1'b0;
    apw = 1'b0;
    odd_cycle = 1'b0;
    log_file = $fopen("ring_edges.log", "w");
  end

  // Run the free ring's cycle whose Nth edge the first injection replaces, START_ERROR_PS late,
  // with its arming window and divider edge. Its start is taken at 900 ps, after any replay of
  // the logic has set the fine code.
  initial begin
    #(900.0 * PS);
    #((REF_START_PS + START_ERROR_PS - N * period_ps() - 900.0) * PS);
    ring_cycle();
  end

  // Inject each reference edge; even and odd cycles run in two processes because a cycle's
  // Nth edge can come after the next injection
  always @(posedge ref_clock) begin
    if (odd_cycle) -> inject_odd;
    else -> inject_even;
    odd_cycle = !odd_cycle;
  end

  always begin
    @(inject_even);
    ring_cycle();
  end

  always begin
    @(inject_odd);
    ring_cycle();
  end

  // Run N ring periods from the injected edge, following the fine code as it changes.
  // The injected edge itself gets no event, because an event of the co-simulation that falls
  // on the fast ref_inj edge can stall ngspice's time step.
  // Events lead their mid-swing times by half a ramp, because each bridge starts its ramp there
  // (fb_div and apw go through the 20 ps code bridges).
  task automatic ring_cycle();
    real start, t;
    start = $realtime / PS + REFINJ_DELAY_PS;
    #((REFINJ_DELAY_PS + period_ps()) * PS);
    for (int j = 2; j < N; j++) #(period_ps() * PS);
    #((0.2 * period_ps() - 0.5 * FB_RAMP_PS) * PS);
    apw = 1'b1;
    #(0.8 * period_ps() * PS);
    t = $realtime / PS + 0.5 * FB_RAMP_PS;
    fb = 1'b1;
    $fdisplay(log_file, "%0.4f %0.4f %0d", start, t, fine);
    $fflush(log_file);
    fb_div <= #((DIV_DELAY_PS + 0.5 * FB_RAMP_PS - 10.0) * PS) 1'b1;
    apw <= #(0.3 * period_ps() * PS) 1'b0;
    fb <= #(0.5 * period_ps() * PS) 1'b0;
    fb_div <= #((DIV_DELAY_PS + 0.5 * FB_RAMP_PS - 10.0 + period_ps()) * PS) 1'b0;
  endtask

endmodule
