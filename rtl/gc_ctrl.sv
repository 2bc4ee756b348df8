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

  localparam logic [2:0] TRACK = 3'd5;
  localparam logic [11:0] FINE_MID = 12'd2048;

  logic        restart;
  logic        restart_warm;
  logic        override_band;
  logic        override_fine;
  logic        override_trim;
  logic        injection_off;
  logic [3:0]  kp_wide;
  logic [5:0]  ki_wide;
  logic [3:0]  kp_narrow;
  logic [5:0]  ki_narrow;
  logic [4:0]  band_preset;
  logic [11:0] fine_preset;
  logic [8:0]  trim_preset;
  logic [7:0]  count_gain;

  logic [1:0]  retries;
  logic        search;
  logic        measure;
  logic        band_up;
  logic        band_down;
  logic        load_presets;
  logic        fine_enable;
  logic        fine_centre;
  logic        fine_nudge;
  logic [11:0] fine_nudge_code;
  logic        mdll_mode;
  logic        trim_enable;
  logic        trim_reload;
  logic        lock_clear;
  logic        lock_trimming;
  logic        lock_tracking;
  logic        injecting;

  logic [4:0]  band_search;
  logic        search_done;
  logic        count_valid;
  logic [7:0]  count;
  logic        fine_end;
  logic        trim_end;
  logic        lost;
  logic        balanced;
  logic        long_run;

  logic        fine_load;
  logic [11:0] fine_load_code;
  logic        trim_load;

  // Registers
  gc_regs #(
    .BAND_PRESET(BAND_PRESET),
    .FINE_PRESET(FINE_PRESET),
    .TRIM_PRESET(TRIM_PRESET),
    .N_PRESET(N_PRESET),
    .WARM_START(WARM_START)
  ) registers (
    .lck(lck),
    .rst(rst),
    .reg_write(reg_write),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .state(state),
    .locked(locked),
    .cal_fail(cal_fail),
    .settled(settled),
    .inj_en(inj_en),
    .retries(retries),
    .band(band),
    .fine(fine),
    .trim(trim),
    .count(count),
    .n(n),
    .restart(restart),
    .restart_warm(restart_warm),
    .warm_start(),
    .override_band(override_band),
    .override_fine(override_fine),
    .override_trim(override_trim),
    .injection_off(injection_off),
    .kp_wide(kp_wide),
    .ki_wide(ki_wide),
    .kp_narrow(kp_narrow),
    .ki_narrow(ki_narrow),
    .band_preset(band_preset),
    .fine_preset(fine_preset),
    .trim_preset(trim_preset),
    .count_gain(count_gain)
  );

  // Sequencer
  gc_seq #(
    .WARM_START(WARM_START)
  ) sequencer (
    .lck(lck),
    .rst(rst),
    .restart(restart),
    .restart_warm(restart_warm),
    .search_done(search_done),
    .count_valid(count_valid),
    .count(count),
    .band(band_search),
    .fine(fine),
    .count_gain(count_gain),
    .fine_end(fine_end),
    .trim_end(trim_end),
    .settled(settled),
    .lost(lost),
    .long_run(long_run),
    .state(state),
    .inj_en(injecting),
    .cal_fail(cal_fail),
    .retries(retries),
    .search(search),
    .measure(measure),
    .band_up(band_up),
    .band_down(band_down),
    .load_presets(load_presets),
    .fine_enable(fine_enable),
    .fine_centre(fine_centre),
    .fine_nudge(fine_nudge),
    .fine_nudge_code(fine_nudge_code),
    .mdll_mode(mdll_mode),
    .trim_enable(trim_enable),
    .trim_reload(trim_reload),
    .lock_clear(lock_clear),
    .lock_trimming(lock_trimming),
    .lock_tracking(lock_tracking)
  );

  // Band search
  gc_band #(
    .BAND_RESET(BAND_PRESET)
  ) band_search_unit (
    .lck(lck),
    .rst(rst),
    .fb_div(fb_div),
    .search(search),
    .measure(measure),
    .load(load_presets),
    .preset(band_preset),
    .step_up(band_up),
    .step_down(band_down),
    .band(band_search),
    .search_done(search_done),
    .count_valid(count_valid),
    .count(count)
  );

  // Fine loop
  // An override loads the register every cycle, so the loop holds at it and resumes from it.
  assign fine_load = override_fine || load_presets || fine_centre || fine_nudge;

  always_comb begin
    if (override_fine || load_presets)
      fine_load_code = fine_preset;
    else if (fine_centre)
      fine_load_code = FINE_MID;
    else
      fine_load_code = fine_nudge_code;
  end

  gc_loopf #(
    .FINE_RESET(FINE_PRESET)
  ) loop_filter (
    .lck(lck),
    .rst(rst),
    .enable(fine_enable),
    .bb_early(bb_early),
    .mdll_mode(mdll_mode),
    .narrow_gear(mdll_mode),
    .kp_wide(kp_wide),
    .ki_wide(ki_wide),
    .kp_narrow(kp_narrow),
    .ki_narrow(ki_narrow),
    .preset(fine_load_code),
    .load(fine_load),
    .fine(fine),
    .integrator(),
    .fine_end(fine_end)
  );

  // Realignment
  assign trim_load = override_trim || load_presets || trim_reload;

  gc_trim #(
    .TRIM_RESET(TRIM_PRESET)
  ) realignment (
    .lck(lck),
    .rst(rst),
    .enable(trim_enable),
    .apd_early(apd_early),
    .preset(trim_preset),
    .load(trim_load),
    .trim(trim),
    .accumulator(),
    .reversals(),
    .narrow_gear(),
    .settled(settled),
    .trim_end(trim_end)
  );

  // Lock detector
  gc_lock lock_detector (
    .lck(lck),
    .rst(rst),
    .clear(lock_clear),
    .trimming(lock_trimming),
    .tracking(lock_tracking),
    .bb_early(bb_early),
    .fine_end(fine_end),
    .trim_end(trim_end),
    .lost(lost),
    .balanced(balanced),
    .long_run(long_run)
  );

  // Outputs
  assign band = override_band ? band_preset : band_search;
  assign inj_en = injecting && !injection_off;
  assign locked = state == TRACK && balanced && !lost;

endmodule
