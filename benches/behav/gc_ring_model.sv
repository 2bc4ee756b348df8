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
  parameter real APD_FLIP_PS = 0.0,
  parameter real JITTER_PS = 0.0,
  parameter int  SEED = 1,
  parameter int  CYCLE_OFFSET = 0,
  parameter real START_ERROR_PS = 20.0,
  parameter real REF_START_PS = 5000.0,
  parameter real REF_PERIOD_PS = 4000.0
) (
  input  logic        ref_clock,
  input  logic [11:0] fine,
  output logic        fb,
  output logic        fb_div,
  output logic        apd_early
);

  // Delays are written in ps; the module runs in fs so that the co-simulation's tick is 1 fs
  localparam real PS = 1000.0;

  integer log_file;
  integer cycles_run;
  bit     odd_cycle;
  event   inject_even, inject_odd;

  // Period at the present fine code, fitted about FINE_REF at the corner; a higher code is slower
  function automatic real period_ps();
    return PERIOD_PS + SLOPE_PS * (real'(fine) - real'(FINE_REF));
  endfunction

  initial begin
    fb = 1'b0;
    fb_div = 1'b0;
    apd_early = 1'b0;
    odd_cycle = 1'b0;
    log_file = $fopen("ring_edges.log", "w");
    cycles_run = 0;
  end

  // The ring's own jitter, as one normal draw on each cycle's Nth edge, in ps. Each cycle's draw
  // comes from a seed of its own, so a continued run draws what an unbroken one would. The free
  // cycle that meets the first injection has none: its error is set by START_ERROR_PS.
  function automatic real jitter_ps(int cycle);
    integer state, draw;
    if (cycle == 0 || JITTER_PS <= 0.0) return 0.0;
    state = SEED * 7919 + CYCLE_OFFSET + cycle;
    for (int k = 0; k < 3; k++) draw = $dist_normal(state, 0, int'(JITTER_PS * 1000.0));
    return real'(draw) / 1000.0;
  endfunction

  // Run the free ring's cycle whose Nth edge the first injection replaces, START_ERROR_PS late,
  // with its divider edge. Its start is taken at 900 ps, after any replay of
  // the logic has set the fine code.
  initial begin
    #(900.0 * PS);
    #((REF_START_PS + START_ERROR_PS - N * period_ps() - 900.0) * PS);
    ring_cycle(REF_START_PS + REFINJ_DELAY_PS);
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
    ring_cycle($realtime / PS + REFINJ_DELAY_PS + REF_PERIOD_PS);
  end

  always begin
    @(inject_odd);
    ring_cycle($realtime / PS + REFINJ_DELAY_PS + REF_PERIOD_PS);
  end

  // Run N ring periods from the injected edge, following the fine code as it changes.
  // The injected edge itself gets no event, because an event of the co-simulation that falls
  // on the fast ref_inj edge can stall ngspice's time step.
  // The last period is scheduled from its start. Events lead their mid-swing times by half a
  // ramp, because each bridge starts its ramp there (fb_div goes through a 20 ps code bridge).
  // fb_div follows the Nth edge by DIV_DELAY_PS, as the divider's does, and falls 0.15 period
  // before N/2 periods, rounded down, have passed, where gc_div's count clears it. The cycle's
  // jitter moves the Nth edge and everything that follows it.
  // The aperture detector compares the mux's own gate outputs, which this ring does not have,
  // so its decision is taken here: the reference is early when e_k, the Nth edge's time less
  // that of the injection it meets, lies above APD_FLIP_PS, the flip that gc_apd shows on the
  // transistor loop's own edges.
  task automatic ring_cycle(real next_injection);
    real start, t, last, jitter;
    jitter = jitter_ps(cycles_run);
    cycles_run = cycles_run + 1;
    start = $realtime / PS + REFINJ_DELAY_PS;
    #((REFINJ_DELAY_PS + period_ps()) * PS);
    for (int j = 2; j < N; j++) #(period_ps() * PS);
    last = period_ps() + jitter;
    fb <= #((last - 0.5 * FB_RAMP_PS) * PS) 1'b1;
    fb_div <= #((last + DIV_DELAY_PS - 10.0) * PS) 1'b1;
    fb <= #((1.5 * last - 0.5 * FB_RAMP_PS) * PS) 1'b0;
    fb_div <= #((last + (real'(N / 2) - 0.15) * period_ps() + DIV_DELAY_PS - 10.0) * PS) 1'b0;
    #(last * PS);
    t = $realtime / PS;
    apd_early = t - next_injection > APD_FLIP_PS;
    $fdisplay(log_file, "%0.4f %0.4f %0d", start, t, fine);
    $fflush(log_file);
  endtask

endmodule
