// gullclock closed-loop model testbench

`timescale 1ps/1fs

module gc_model_tb;

  // Sequencer states and register map of gc_ctrl
  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] ACQ = 3'd2;
  localparam logic [2:0] INJECT = 3'd3;
  localparam logic [2:0] TRIM = 3'd4;
  localparam logic [2:0] TRACK = 3'd5;
  localparam logic [2:0] CAL_FAIL = 3'd6;
  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_N = 4'h1;
  localparam logic [3:0] ADDR_GAIN_NARROW = 4'h3;
  localparam logic [3:0] ADDR_BAND = 4'h4;
  localparam logic [3:0] ADDR_FINE = 4'h5;
  localparam logic [3:0] ADDR_TRIM = 4'h6;
  localparam logic [3:0] ADDR_STATUS = 4'h8;
  localparam int STATUS_ERROR_BIT = 5;

  localparam real REF_PS = 4000.0;
  localparam int MAX_FAILURE_LINES = 20;

  // gc_lock needs four lopsided 64-cycle windows in a row, and a fault can land anywhere in the
  // first of them
  localparam int DETECT_CYCLES = 5 * 64;

  logic        lck = 1'b1;
  logic        rst = 1'b1;
  logic        bb_early, apd_early, fb_div;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [4:0]  band, n;
  logic [11:0] fine;
  logic [8:0]  trim;
  logic        inj_en, locked, cal_fail, settled;
  logic [2:0]  state;

  real temp_c;
  real ref_offset_ps = 0.0;
  real ref_step_ps = 0.0;
  real temp_rate_c = 0.0;
  real temp_stop_c = 0.0;
  real dco_scale = 1.0;
  real ring_drift = 0.0;

  string  scenario;
  int     failures = 0;
  int     slips = 0;
  int     lock_lost = 0;
  longint cycles_run = 0;
  bit     was_locked = 0;
  bit     watch = 0;
  int     cycle_log = 0;
  bit     trace = 0;
  logic [4:0] last_n = '0;
  int     n_steady = 0;
  int     hold_cycles = 2000;
  bit     lock_reported = 0;
  logic [2:0] last_state = RESET;
  bit     fault_pending = 0;
  longint fault_cycles = 0;
  real    pending_edges[$];
  real    last_cut = 0.0;
  real    last_edge = 0.0;

  gc_ctrl logic_top (
    .lck(lck), .rst(rst), .bb_early(bb_early), .apd_early(apd_early), .fb_div(fb_div),
    .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .fine(fine), .trim(trim), .n(n), .inj_en(inj_en), .state(state),
    .locked(locked), .cal_fail(cal_fail), .settled(settled)
  );

  gc_mdll_model #(.SEED(7)) model (
    .lck(lck), .band(band), .fine(fine), .trim(trim), .n(n), .inj_en(inj_en),
    .temp_c(temp_c), .ref_offset_ps(ref_offset_ps), .dco_scale(dco_scale),
    .bb_early(bb_early), .apd_early(apd_early), .fb_div(fb_div)
  );

  // Reference clock, lck is the inverted reference
  always begin
    #(REF_PS / 2.0) lck = 1'b0;
    #(REF_PS / 2.0) lck = 1'b1;
  end

  task automatic fail(string message);
    failures++;
    if (failures <= MAX_FAILURE_LINES)
      $display("FAIL cycle %0d state %0d: %s", model.cycle, state, message);
  endtask

  // Check every cycle against the model's edges
  always @(model.cycle_done) begin
    real period, cut, shortest, longest;
    int  counted;
    period = model.ring_period;
    cycles_run++;
    n_steady = (n == last_n) ? n_steady + 1 : 0;
    last_n = n;

    if (!model.codes_ok) fail($sformatf("N %0d outside 14 to 19 with injection on", n));
    if (locked && !inj_en) fail("locked with injection off");
    if (locked && (fine == '0 || fine == '1))
      fail($sformatf("fine %0d at its end while locked", fine));
    if (locked && (trim == '0 || trim == '1))
      fail($sformatf("trim %0d at its end while locked", trim));

    // Count the output edges from half a ring period before one reference edge to half a period
    // before the next, and take the shortest and longest spacing between them
    foreach (model.edge_times[i]) pending_edges.push_back(model.edge_times[i]);
    cut = model.ref_edge - period / 2.0;
    counted = 0;
    shortest = 1.0e9;
    longest = 0.0;
    while (pending_edges.size() > 0 && pending_edges[0] < cut) begin
      real when;
      when = pending_edges.pop_front();
      if (when >= last_cut) begin
        counted++;
        if (when - last_edge < shortest) shortest = when - last_edge;
        if (when - last_edge > longest) longest = when - last_edge;
      end
      last_edge = when;
    end
    last_cut = cut;

    // Time the fall of locked after a deliberate fault
    // The edge checks below cannot hold in the cycles that the lock detector needs to see the
    // fault, so they give way to a bound on that time until locked falls.
    if (fault_pending) begin
      fault_cycles++;
      if (!locked) begin
        $display("locked fell %0d cycles after the fault", fault_cycles);
        fault_pending = 0;
      end else if (fault_cycles == DETECT_CYCLES) begin
        fail($sformatf("locked still high %0d cycles after the fault", fault_cycles));
      end
    end

    // Locked: one injection and N evenly spaced edges a cycle, sel clear of both fb edges,
    // |e| < T/8
    if (locked && state == TRACK && n_steady >= 2 && !fault_pending) begin
      if (model.injections != 1) fail($sformatf("%0d injections in a locked cycle",
                                                model.injections));
      if (counted != int'(n) || shortest < period / 2.0 || longest > 1.5 * period)
        fail($sformatf("%0d output edges a reference cycle, %.1f to %.1f ps apart", counted,
                       shortest, longest));
      if (model.sel_margin < period / 8.0) begin
        string opening, closing;
        opening = $sformatf("open %.1f after the fall and %.1f before the rise",
                            model.sel_margins[0], model.sel_margins[1]);
        closing = $sformatf("close %.1f after it and %.1f before the fall",
                            model.sel_margins[2], model.sel_margins[3]);
        fail($sformatf("sel margin %.2f ps to an fb edge: %s, %s", model.sel_margin, opening,
                       closing));
      end
      if (!model.e_valid || model.e_ps >= period / 8.0 || model.e_ps <= -period / 8.0)
        fail($sformatf("e_k %.2f ps in lock", model.e_ps));
    end

    // ACQ may hand over only with the frequency right, which a count of exactly 64 implies
    if (last_state == ACQ && state == INJECT) begin
      real error;
      error = real'(n) * period - REF_PS;
      if (error > REF_PS / 64.0 || error < -REF_PS / 64.0)
        fail($sformatf("ACQ left with the ring %.1f ps a reference cycle off", error));
    end
    if (state != last_state) begin
      if (trace) $display("cycle %0d: state %0d band %0d fine %0d trim %0d", model.cycle, state,
                          band, fine, trim);
    end
    last_state = state;

    // Slips and lock losses once the loop has locked
    if (watch && inj_en && model.injections != 1) slips++;
    if (was_locked && !locked) lock_lost++;
    was_locked = locked;

    if (cycle_log != 0)
      $fwrite(cycle_log, "%0d %0d %0d %0d %0d %0d %0b %0b %.4f %.4f %.5f %0b %0b\n", model.cycle,
              state, band, fine, trim, n, inj_en, locked, model.e_valid ? model.e_ps : 0.0,
              ref_offset_ps, temp_c, bb_early, apd_early);

    // Ramp temperature, reference phase and ring speed
    ref_offset_ps += ref_step_ps;
    dco_scale *= 1.0 + ring_drift;
    if (temp_rate_c != 0.0) begin
      temp_c += temp_rate_c * REF_PS;
      if ((temp_rate_c > 0.0) == (temp_c >= temp_stop_c)) begin
        temp_c = temp_stop_c;
        temp_rate_c = 0.0;
      end
    end
  end

  // Register access, set up half a cycle ahead of the lck rise
  task automatic write_register(logic [3:0] address, logic [15:0] data);
    @(negedge lck);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge lck);
    reg_write = 1'b0;
  endtask

  task automatic read_register(logic [3:0] address, output logic [15:0] data);
    @(negedge lck);
    reg_addr = address;
    @(negedge lck);
    data = reg_rdata;
  endtask

  task automatic run_cycles(longint count);
    repeat (count) @(posedge lck);
  endtask

  // Wait for a fresh lock; the cycle count is -1 when it never comes
  task automatic wait_lock(longint limit, output longint taken);
    bit was;
    was = 1'b1;
    taken = -1;
    for (longint k = 0; k < limit; k++) begin
      @(posedge lck);
      if (!(locked && state == TRACK)) was = 1'b0;
      if (!was && locked && state == TRACK) begin
        taken = k;
        return;
      end
    end
  endtask

  task automatic wait_state(logic [2:0] wanted, longint limit, output longint taken);
    taken = -1;
    for (longint k = 0; k < limit; k++) begin
      @(posedge lck);
      if (state == wanted) begin
        taken = k;
        return;
      end
    end
  endtask

  task automatic release_reset();
    rst = 1'b1;
    run_cycles(4);
    @(negedge lck);
    rst = 1'b0;
  endtask

  task automatic start_at(int ratio, longint limit, output longint taken);
    release_reset();
    if (ratio != 16) write_register(ADDR_N, 16'(ratio));
    wait_lock(limit, taken);
  endtask

  task automatic hold_lock();
    watch = 1;
    lock_lost = 0;
    run_cycles(hold_cycles);
    if (!locked || lock_lost != 0) fail($sformatf("lock not held, lost %0d times", lock_lost));
  endtask

  // Only the first lock of a run is its lock time
  task automatic expect_lock(string what, longint taken);
    if (!lock_reported) $display("lock_cycles = %0d", taken);
    lock_reported = 1;
    if (taken < 0) fail($sformatf("%s: no lock", what));
    else $display("%s: locked after %0d cycles (%.2f us), band %0d fine %0d trim %0d", what, taken,
                  real'(taken) * REF_PS * 1.0e-6, band, fine, trim);
  endtask

  initial begin
    longint taken, other;
    int     ratio, hold;
    real    shift_ps, delay_ps;
    logic [15:0] status;
    string  path;

    // Let the model read its table first
    #1;
    temp_c = model.p.temp_c;
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario= given");
    if ($value$plusargs("temp=%f", temp_c)) $display("start temperature %.1f C", temp_c);
    if ($value$plusargs("dco_scale=%f", dco_scale)) $display("DCO periods scaled by %.4f", dco_scale);
    if ($value$plusargs("ref_path_shift_ps=%f", shift_ps)) begin
      model.p.ref_path_ps += shift_ps;
      $display("reference path %.2f ps longer than the table's", shift_ps);
    end

    // Window delays other than the table's, for cases that test the sel check
    if ($value$plusargs("sel_open_ps=%f", delay_ps)) begin
      model.p.sel_open_ps = delay_ps;
      $display("sel opens %.2f ps after the fb fall", delay_ps);
    end
    if ($value$plusargs("sel_close_ps=%f", delay_ps)) begin
      model.p.sel_close_ps = delay_ps;
      $display("sel closes %.2f ps after the injected edge", delay_ps);
    end
    trace = $test$plusargs("trace");
    if (!$value$plusargs("n=%d", ratio)) ratio = 16;
    if (!$value$plusargs("hold=%d", hold)) hold = 2000;
    hold_cycles = hold;
    if ($value$plusargs("cycles=%s", path)) begin
      cycle_log = $fopen(path, "w");
      if (cycle_log == 0) $fatal(1, "cannot write %s", path);
    end
    $display("scenario %s, N %0d, corner %s", scenario, ratio, model.p.corner);

    case (scenario)

      // Cold start, then hold lock
      "cold": begin
        start_at(ratio, 50000, taken);
        expect_lock($sformatf("cold start at N %0d", ratio), taken);
        if (taken < 0) finish_run();
        hold_lock();
      end

      // Temperature ramp at 10 C/ms from lock at the start temperature
      "ramp": begin
        real stop_c;
        if (!$value$plusargs("stop=%f", stop_c)) stop_c = 100.0;
        start_at(ratio, 50000, taken);
        expect_lock("lock before the ramp", taken);
        if (taken < 0) finish_run();
        watch = 1;
        lock_lost = 0;
        run_cycles(2000);
        temp_stop_c = stop_c;
        temp_rate_c = (stop_c > temp_c ? 10.0 : -10.0) * 1.0e-9;
        while (temp_rate_c != 0.0) run_cycles(1000);
        run_cycles(hold);
        $display("ramp ended at %.2f C, band %0d fine %0d trim %0d", temp_c, band, fine, trim);
        $display("ramp_slips = %0d", slips);
        $display("ramp_lock_lost = %0d", lock_lost);
      end

      // Edge log in lock for the jitter estimate
      "jitter": begin
        start_at(ratio, 50000, taken);
        expect_lock("lock before the edge log", taken);
        if (taken < 0) finish_run();
        watch = 1;
        lock_lost = 0;
        run_cycles(2000);
        model.start_edge_log();
        run_cycles(hold);
        model.stop_edge_log();
        $display("edge_slips = %0d", slips);
        $display("edge_lock_lost = %0d", lock_lost);
      end

      // Alternating reference frequency steps in TRACK
      "step": begin
        real size_ps;
        int  steps, spacing;
        if (!$value$plusargs("step_ps=%f", size_ps)) size_ps = 0.5;
        if (!$value$plusargs("steps=%d", steps)) steps = 16;
        if (!$value$plusargs("spacing=%d", spacing)) spacing = 400;
        start_at(ratio, 50000, taken);
        expect_lock("lock before the steps", taken);
        if (taken < 0) finish_run();
        watch = 1;
        lock_lost = 0;
        run_cycles(2000);
        for (int k = 0; k < steps; k++) begin
          @(negedge lck);
          ref_step_ps = (k % 2 == 0) ? -size_ps : size_ps;

          // The next cycle runs on the old offset and adds the new step after it
          $display("step %0d at cycle %0d", k, model.cycle + 2);
          run_cycles(spacing);
        end
        run_cycles(4);
        $display("step_slips = %0d", slips);
        $display("step_lock_lost = %0d", lock_lost);
      end

      // Calibration that cannot succeed ends in CAL_FAIL with injection off
      "cal_fail": begin
        release_reset();
        wait_state(CAL_FAIL, 200000, taken);
        if (taken < 0) fail("CAL_FAIL never reached");
        else $display("CAL_FAIL after %0d cycles, band %0d fine %0d", taken, band, fine);
        run_cycles(hold);
        if (state != CAL_FAIL || !cal_fail || inj_en || locked)
          fail($sformatf("CAL_FAIL not held: state %0d cal_fail %0b inj_en %0b", state, cal_fail,
                         inj_en));
        read_register(ADDR_STATUS, status);
        if (!status[4]) fail("status register does not report cal_fail");
      end

      // Trim resting at an end in TRIM ends in CAL_FAIL with injection off and the codes held
      "trim_end": begin
        int          wanted, at_end, bands_entered;
        logic [2:0]  previous;
        logic [4:0]  held_band;
        logic [11:0] held_fine;
        logic [8:0]  held_trim;
        if (!$value$plusargs("trim_end=%d", wanted) || (wanted != 0 && wanted != 511))
          $fatal(1, "trim_end needs +trim_end=0 or 511");
        release_reset();
        wait_state(TRIM, 50000, taken);
        if (taken < 0) begin
          fail("TRIM never reached");
          finish_run();
        end
        $display("TRIM after %0d cycles, band %0d fine %0d trim %0d", taken, band, fine, trim);

        // Count the cycles that trim rests at its end before CAL_FAIL, and any retries
        // The bound covers the four TRIM time-outs that would end in CAL_FAIL too.
        at_end = 0;
        bands_entered = 0;
        previous = state;
        taken = -1;
        for (longint k = 0; k < 6 * 4096; k++) begin
          @(negedge lck);
          if (state == CAL_FAIL) begin
            taken = k;
            break;
          end
          if (state == BAND && previous != BAND) bands_entered++;
          at_end = (state == TRIM && int'(trim) == wanted) ? at_end + 1 : 0;
          previous = state;
        end
        if (taken < 0) begin
          fail($sformatf("CAL_FAIL never reached from TRIM, trim %0d", trim));
          finish_run();
        end
        $display("CAL_FAIL %0d cycles after TRIM, trim at %0d for %0d cycles", taken, trim,
                 at_end);
        if (previous != TRIM) fail($sformatf("CAL_FAIL entered from state %0d", previous));
        if (bands_entered != 0)
          fail($sformatf("the sequencer went back to BAND %0d times before CAL_FAIL",
                         bands_entered));
        if (int'(trim) != wanted) fail($sformatf("trim %0d at CAL_FAIL", trim));
        if (at_end != 256) fail($sformatf("trim rested %0d cycles at its end, not 256", at_end));

        // Hold: no injection in the model, codes and state unchanged
        @(negedge lck);
        held_band = band;
        held_fine = fine;
        held_trim = trim;
        repeat (hold) begin
          @(negedge lck);
          if (state != CAL_FAIL || !cal_fail || inj_en || locked || model.injections != 0
              || band != held_band || fine != held_fine || trim != held_trim) begin
            fail($sformatf("CAL_FAIL not held: state %0d cal_fail %0b inj_en %0b injections %0d",
                           state, cal_fail, inj_en, model.injections));
            fail($sformatf("codes after CAL_FAIL: band %0d fine %0d trim %0d, held %0d %0d %0d",
                           band, fine, trim, held_band, held_fine, held_trim));
            break;
          end
        end
        read_register(ADDR_STATUS, status);
        if (!status[4] || status[7] || status[9:8] != 2'd0)
          fail($sformatf("status %04h: cal_fail, inj_en or retries wrong", status));
      end

      // A 3 % jump of the ring's speed loses lock, turns injection off and locks again
      "relock": begin
        start_at(ratio, 50000, taken);
        expect_lock("first lock", taken);
        if (taken < 0) finish_run();
        watch = 1;
        lock_lost = 0;
        run_cycles(1000);
        if (!locked || lock_lost != 0) fail("lock lost before the jump");
        lock_lost = 0;
        @(negedge lck);
        dco_scale = dco_scale * 1.03;
        fault_pending = 1;
        fault_cycles = 0;
        $display("ring period stepped by 3 %% at cycle %0d", model.cycle + 1);
        wait_state(BAND, 20000, taken);
        if (taken < 0) fail("loss of lock did not go back to BAND");
        if (lock_lost == 0) fail("locked never fell");
        if (taken >= 0 && inj_en) fail("injection still on in BAND");
        wait_lock(100000, taken);
        expect_lock("lock after the jump", taken);
      end

      // An N outside 14 to 19 is refused with the error bit and leaves the loop locked
      "bad_n": begin
        start_at(ratio, 50000, taken);
        expect_lock("first lock", taken);
        if (taken < 0) finish_run();
        watch = 1;
        lock_lost = 0;
        for (int refused = 20; refused >= 13; refused -= 7) begin
          write_register(ADDR_N, 16'(refused));
          read_register(ADDR_STATUS, status);
          if (!status[5]) fail($sformatf("N %0d not refused with the error bit", refused));
          if (n != 5'(ratio)) fail($sformatf("N %0d taken after a refused write", n));
        end
        run_cycles(hold);
        if (!locked || lock_lost != 0) fail("lock lost after a refused write of N");
      end

      // A write of N restarts from BAND and locks at the new ratio
      "write_n": begin
        int next_ratio;
        if (!$value$plusargs("next_n=%d", next_ratio)) next_ratio = 18;
        start_at(ratio, 50000, taken);
        expect_lock("first lock", taken);
        if (taken < 0) finish_run();
        write_register(ADDR_N, 16'(next_ratio));
        wait_state(BAND, 4, taken);
        if (taken < 0) fail("a write of N did not restart from BAND");
        if (inj_en) fail("injection still on after a write of N");
        wait_lock(100000, taken);
        expect_lock($sformatf("lock at N %0d", next_ratio), taken);
        if (n != 5'(next_ratio)) fail($sformatf("N reads %0d", n));
        hold_lock();
      end

      // Band search that ends at an end band still locks there
      "band_end": begin
        int wanted;
        if (!$value$plusargs("band=%d", wanted)) $fatal(1, "band_end needs +band=");
        start_at(ratio, 50000, taken);
        expect_lock($sformatf("lock in band %0d", wanted), taken);
        if (taken >= 0 && int'(band) != wanted) fail($sformatf("locked in band %0d", band));
        hold_lock();
      end

      // ACQ entered 3 % off frequency must stay until the frequency is right
      "acq_error": begin
        release_reset();
        wait_state(ACQ, 20000, taken);
        if (taken < 0) fail("ACQ never reached");
        dco_scale = dco_scale * 1.03;
        $display("ring period stepped by 3 %% on entering ACQ at cycle %0d", model.cycle);
        wait_lock(100000, taken);
        expect_lock("lock from a 3 % error", taken);
        hold_lock();
      end

      // Warm start from given codes, then a step of the reference's phase or frequency, of the
      // ring's speed or of the reference path, or a drift of the ring's speed a cycle
      "warm": begin
        int  preset_band, preset_fine, preset_trim, settle, gain_narrow;
        real phase_ps, frequency_ps, ring_step, path_ps, drift;
        if (!$value$plusargs("band=%d", preset_band) || !$value$plusargs("fine=%d", preset_fine)
            || !$value$plusargs("trim=%d", preset_trim))
          $fatal(1, "warm needs +band= +fine= +trim=");
        if (!$value$plusargs("settle=%d", settle)) settle = 0;
        if (!$value$plusargs("phase_step_ps=%f", phase_ps)) phase_ps = 0.0;
        if (!$value$plusargs("freq_step_ps=%f", frequency_ps)) frequency_ps = 0.0;
        if (!$value$plusargs("ring_step=%f", ring_step)) ring_step = 0.0;
        if (!$value$plusargs("path_step_ps=%f", path_ps)) path_ps = 0.0;
        if (!$value$plusargs("ring_drift=%f", drift)) drift = 0.0;
        release_reset();
        if (ratio != 16) write_register(ADDR_N, 16'(ratio));
        write_register(ADDR_BAND, 16'(preset_band));
        write_register(ADDR_FINE, 16'(preset_fine));
        write_register(ADDR_TRIM, 16'(preset_trim));
        if ($value$plusargs("gain_narrow=%d", gain_narrow)) begin
          write_register(ADDR_GAIN_NARROW, 16'(gain_narrow));
          $display("narrow gains set to %04h", gain_narrow);
        end

        // Restart warm: bit 0 restarts, bit 1 loads the presets and starts at INJECT
        write_register(ADDR_CONTROL, 16'h0003);

        // Hold trim at its preset: bit 4 overrides trim, bit 1 keeps the warm start
        if ($test$plusargs("hold_trim")) begin
          write_register(ADDR_CONTROL, 16'h0012);
          $display("trim held at %0d", preset_trim);
        end
        run_cycles(settle);
        @(negedge lck);
        ref_offset_ps += phase_ps;
        ref_step_ps = frequency_ps;
        dco_scale = dco_scale * (1.0 + ring_step);
        model.p.ref_path_ps += path_ps;
        ring_drift = drift;
        $display("step at cycle %0d", model.cycle + 1);
        watch = 1;
        lock_lost = 0;
        if (model.edge_log != 0) model.start_edge_log();
        run_cycles(hold);
        if (model.edge_log != 0) model.stop_edge_log();
        $display("warm codes at the end: band %0d fine %0d trim %0d, locked %0b", band, fine, trim,
                 locked);
        $display("warm_slips = %0d", slips);
        $display("warm_lock_lost = %0d", lock_lost);
      end

      default: $fatal(1, "unknown scenario %s", scenario);
    endcase

    finish_run();
  end

  task automatic finish_run();
    if (cycle_log != 0) $fclose(cycle_log);
    $display("cycles = %0d", cycles_run);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
