// gullclock real-number loop model

`timescale 1ps/1fs

module gc_mdll_model
  import gc_model_pkg::*;
#(
  parameter longint unsigned SEED = 1
) (
  input  logic        lck,
  input  logic [4:0]  band,
  input  logic [11:0] fine,
  input  logic [8:0]  trim,
  input  logic [4:0]  n,
  input  logic        inj_en,
  input  real         temp_c,
  input  real         ref_offset_ps,
  input  real         dco_scale,
  output logic        bb_early,
  output logic        apd_early,
  output logic        fb_div
);

  model_params   p;
  normal_source  thermal_noise, ref_noise;
  flicker_source flicker_noise;
  bit            noise_on;
  int            edge_log;
  bit            logging;
  int            fb_div_cycles;
  real           last_width;

  // Results of the last reference cycle, read by the testbench
  longint cycle;
  real    ring_period;
  real    ref_edge;
  real    e_ps;
  bit     e_valid;
  int     injections;
  real    edge_times[$];
  int     fb_div_rises;
  real    sel_margin;
  real    sel_margins[4];
  bit     codes_ok;
  event   cycle_done;

  // Ring state carried from cycle to cycle
  real    next_edge;
  int     count;
  bit     injecting;
  int     ratio;
  real    last_period;
  real    last_rise;
  real    interval_start;
  longint long_count_cycle;
  int     last_fine;

  initial begin
    string table_path, edge_path;
    p = new();
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table= given");
    p.load(table_path);
    noise_on = !$test$plusargs("noiseless");

    // gc_div holds fb_div high for floor(N/2) ring periods, which 0 selects. A fixed width of K
    // periods is a study only, and 1 is the one-period pulse of the former divider
    // (doc/notes/model-acq-detector.rst).
    if (!$value$plusargs("fb_div_cycles=%d", fb_div_cycles)) fb_div_cycles = 0;
    if (fb_div_cycles < 0) $fatal(1, "fb_div_cycles must not be negative");

    // A divider fault for the testbench's own checks: the count that starts in this cycle
    // runs to N + 1
    if (!$value$plusargs("count_fault_cycle=%d", long_count_cycle)) long_count_cycle = -1;

    // Seed each noise source
    thermal_noise = new(SEED * 3 + 1);
    ref_noise = new(SEED * 3 + 2);
    flicker_noise = new(SEED * 3 + 3, p.ring_flicker_ps, p.ref_period_ps);
    edge_log = 0;
    logging = 0;
    if ($value$plusargs("edges=%s", edge_path)) begin
      edge_log = $fopen(edge_path, "w");
      if (edge_log == 0) $fatal(1, "cannot write %s", edge_path);
    end
    bb_early = 0;
    apd_early = 0;
    fb_div = 0;
    cycle = 0;
    count = 1;
    injecting = 0;
    ratio = p.n;
    last_period = 0.0;
    last_rise = -1.0e9;
    last_width = 0.0;
    interval_start = 0.0;
    next_edge = 0.0;
    last_fine = -1;
  end

  function automatic real gauss(normal_source source, real rms);
    return (noise_on && rms > 0.0) ? rms * source.draw() : 0.0;
  endfunction

  // Log one output edge as its cycle and its offset from that cycle's lck rise
  function automatic void emit(real when, real interval_end);
    edge_times.push_back(when);
    if (logging) $fwrite(edge_log, "%0d %.5f\n", cycle, when - interval_end);
  endfunction

  // Run the ring from the last lck rise to the next one with the codes the logic set at the
  // last rise. The reference edge lies in the middle of that interval, so both detectors have
  // decided by the time lck samples them.
  task automatic run_interval(real interval_end);
    real period, t_nth, t_fall, t_open, t_mux, t_close, t_fall_after, sample, flip, rises[$],
         widths[$], apd_offset, div_delay;
    int  steps;

    // Period for this interval
    codes_ok = inj_en ? (n >= 5'd14 && n <= 5'd19) : 1'b1;
    period = dco_scale * p.period(int'(band), int'(fine), temp_c)
           + (noise_on ? flicker_noise.next() : 0.0);
    if (!(period > 0.0)) $fatal(1, "no usable period at band %0d fine %0d", band, fine);
    if (last_period == 0.0) begin
      next_edge = interval_end - p.ref_period_ps / 2.0 + period;
      last_period = period;
    end

    // Stretch the edge in flight to the new period, and kick it when fine crossed a carry
    next_edge = interval_start + (next_edge - interval_start) * period / last_period;
    if (last_fine >= 0) next_edge += p.kick(last_fine, int'(fine));
    last_fine = int'(fine);
    apd_offset = p.apd_offset(temp_c);
    div_delay = p.div_delay(temp_c);
    ref_edge = interval_end - p.ref_period_ps / 2.0 + ref_offset_ps + gauss(ref_noise, p.ref_jitter_ps);
    injections = 0;
    edge_times.delete();
    fb_div_rises = 0;
    e_valid = 0;
    sel_margin = period;
    rises.delete();
    widths.delete();
    rises.push_back(last_rise);
    widths.push_back(last_width);

    for (steps = 0; steps < 8 * 32; steps++) begin

      // Free ring edges
      if (count < ratio) begin
        if (next_edge > interval_end) break;
        emit(next_edge, interval_end);
        next_edge += period + gauss(thermal_noise, p.ring_thermal_ps);
        count++;
        continue;
      end

      // Nth edge of a count
      t_nth = next_edge;
      if (injecting) begin

        // sel opens a gate delay after fb falls ahead of the Nth rise
        t_fall = t_nth - (1.0 - p.fb_high_ui) * period;
        t_open = t_fall + p.sel_open_ps;
        if (t_open > interval_end) break;

        // An early reference is taken at the window's open, a late one holds the ring
        t_mux = (t_open >= ref_edge) ? t_open : ref_edge;
        e_ps = t_nth - ref_edge;
        e_valid = 1;
        apd_early = (t_nth - t_mux) > -apd_offset;

        // sel closes a fixed delay after the injected edge. Each of its edges must lie inside
        // one fb phase: the open between the fall and the Nth rise, the close between the Nth
        // rise and the fall that the injected edge makes, placed with the ring's carry as its
        // next rise is.
        t_close = t_mux + p.sel_close_ps;
        t_fall_after = t_mux + p.mux_residue_ps + p.injection_carry * (t_nth - t_mux)
                     + p.fb_high_ui * period;
        sel_margins[0] = t_open - t_fall;
        sel_margins[1] = t_nth - t_open;
        sel_margins[2] = t_close - t_nth;
        sel_margins[3] = t_fall_after - t_close;
        foreach (sel_margins[i]) if (sel_margins[i] < sel_margin) sel_margin = sel_margins[i];
        injections++;
        emit(t_mux + p.mux_residue_ps, interval_end);

        // Carry a share of the ring's own phase across the injection
        next_edge = t_mux + p.mux_residue_ps + p.injection_carry * (t_nth - t_mux) + period
                  + gauss(thermal_noise, p.ring_thermal_ps);
      end else begin
        if (t_nth > interval_end) break;
        emit(t_nth, interval_end);
        next_edge = t_nth + period + gauss(thermal_noise, p.ring_thermal_ps);
      end

      // fb_div rises from the ring's own Nth edge and falls floor(N/2) periods later, or
      // fb_div_cycles periods in a study. The divider takes N and inj_en as a count starts.
      rises.push_back(t_nth + div_delay);
      widths.push_back(real'(fb_div_cycles > 0 ? fb_div_cycles : ratio / 2) * period);
      fb_div_rises++;
      count = 1;
      ratio = int'(n);
      if (cycle == long_count_cycle) begin
        ratio++;
        $display("count fault: the count from cycle %0d runs to %0d", cycle, ratio);
        long_count_cycle = -1;
      end
      injecting = inj_en;
    end
    if (steps == 8 * 32) $fatal(1, "ring ran away in cycle %0d", cycle);

    // Bang-bang detector: the ring is early when fb_div is high as ref_dly samples it. Its flip
    // lies half the hysteresis lower after an early call and higher after a late one.
    flip = p.bbpd_offset(temp_c) + (bb_early ? -0.5 : 0.5) * p.bbpd_hysteresis_ps;
    sample = ref_edge + p.ref_path(temp_c) + p.dly_ps[trim] - flip;
    bb_early = 0;
    foreach (rises[i])
      if (rises[i] <= sample && sample < rises[i] + widths[i]) bb_early = 1;
    last_rise = rises[$];
    last_width = widths[$];
    interval_start = interval_end;
    last_period = period;
    ring_period = period;
  endtask

  // Compute each cycle 1 ps ahead of the lck rise that samples it
  always @(negedge lck) begin
    #(p.ref_period_ps / 2.0 - 1.0);
    cycle++;
    run_interval($realtime + 1.0);
    -> cycle_done;

    // Replay the cycle's fb_div edges for the band counter
    repeat (fb_div_rises) begin
      fb_div = 1;
      #1.0;
      fb_div = 0;
      #1.0;
    end
  end

  function automatic void start_edge_log();
    if (edge_log == 0) $fatal(1, "no +edges= file to log to");
    logging = 1;
  endfunction

  function automatic void stop_edge_log();
    logging = 0;
    $fclose(edge_log);
    edge_log = 0;
  endfunction

endmodule
