// gc_seq start-up sequencer

`timescale 1ps/1ps

module gc_seq #(
  parameter bit WARM_START = 1'b0
) (
  input  logic        lck,
  input  logic        rst,
  input  logic        restart,
  input  logic        restart_warm,
  input  logic        search_done,
  input  logic        count_valid,
  input  logic [7:0]  count,
  input  logic [4:0]  band,
  input  logic [11:0] fine,
  input  logic [7:0]  count_gain,
  input  logic        fine_end,
  input  logic        trim_end,
  input  logic        settled,
  input  logic        lost,
  input  logic        long_run,
  output logic [2:0]  state,
  output logic        inj_en,
  output logic        cal_fail,
  output logic [1:0]  retries,
  output logic        search,
  output logic        measure,
  output logic        band_up,
  output logic        band_down,
  output logic        load_presets,
  output logic        fine_enable,
  output logic        fine_centre,
  output logic        fine_nudge,
  output logic [11:0] fine_nudge_code,
  output logic        mdll_mode,
  output logic        trim_enable,
  output logic        trim_reload,
  output logic        lock_clear,
  output logic        lock_trimming,
  output logic        lock_tracking
);

  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] ACQ = 3'd2;
  localparam logic [2:0] INJECT = 3'd3;
  localparam logic [2:0] TRIM = 3'd4;
  localparam logic [2:0] TRACK = 3'd5;
  localparam logic [2:0] FAIL = 3'd6;

  localparam int ACQ_CYCLES = 4096;
  localparam int TRIM_CYCLES = 4096;
  localparam int TRACK_CYCLES = 4096;
  localparam int END_CYCLES = 256;
  localparam int RECENTRE_MAX = 2;
  localparam int RETRY_MAX = 3;
  localparam logic [7:0] TARGET = 8'd64;
  localparam logic [11:0] FINE_LOW = 12'd1024;
  localparam logic [11:0] FINE_HIGH = 12'd3072;

  logic [2:0]  state_next;
  logic [12:0] timer;
  logic [8:0]  end_cycles;
  logic        good_count;
  logic        run_seen;
  logic [1:0]  recentres;
  logic        acquired;
  logic        fine_low;
  logic        fine_high;
  logic        recentre;
  logic        retry;
  logic        give_up;
  logic        at_end;
  int          nudged;

  // Judge the state's own exits
  assign at_end = (state == ACQ && fine_end) || (state == TRIM && trim_end);
  assign give_up = at_end && int'(end_cycles) >= END_CYCLES - 1;

  assign acquired = state == ACQ && count_valid && count == TARGET && !run_seen && !long_run
                    && good_count;
  assign fine_low = fine < FINE_LOW && band != '0;
  assign fine_high = fine > FINE_HIGH && band != '1;
  assign recentre = acquired && int'(recentres) < RECENTRE_MAX && (fine_low || fine_high);

  // Nudge fine by the count error
  // A bang-bang phase detector pulls in only a few tenths of a percent while the phase slips,
  // so ACQ also moves fine by count_gain LSB for every fb_div edge that a window is off 64.
  always_comb begin
    nudged = int'(fine) + (int'(count) - int'(TARGET)) * int'(count_gain);
    if (nudged < 0)
      fine_nudge_code = '0;
    else if (nudged > 4095)
      fine_nudge_code = '1;
    else
      fine_nudge_code = 12'(nudged);
  end

  always_comb begin
    case (state)
      ACQ: retry = int'(timer) >= ACQ_CYCLES - 1;
      TRIM: retry = lost || int'(timer) >= TRIM_CYCLES - 1;
      TRACK: retry = lost;
      default: retry = 1'b0;
    endcase
  end

  // Choose the next state
  always_comb begin
    state_next = state;
    if (restart)
      state_next = restart_warm ? INJECT : BAND;
    else if (give_up || (retry && int'(retries) >= RETRY_MAX))
      state_next = FAIL;
    else if (retry)
      state_next = BAND;
    else begin
      case (state)
        RESET: state_next = BAND;
        BAND: if (search_done) state_next = ACQ;
        ACQ: if (acquired && !recentre) state_next = INJECT;
        INJECT: state_next = TRIM;
        TRIM: if (settled) state_next = TRACK;
        default: ;
      endcase
    end
  end

  // Drive the blocks for the next state
  always_comb begin
    search = state_next == BAND && (state != BAND || restart);
    load_presets = restart && restart_warm;
    trim_reload = search;
    measure = state == ACQ;
    band_up = recentre && fine_high;
    band_down = recentre && fine_low;
    fine_centre = state_next == BAND || recentre;
    fine_nudge = state == ACQ && state_next == ACQ && count_valid && count != TARGET;
    mdll_mode = state == INJECT || state == TRIM || state == TRACK;
    fine_enable = mdll_mode || state == ACQ;
    trim_enable = mdll_mode;
    lock_clear = state_next != state || recentre;
    lock_trimming = state == TRIM;
    lock_tracking = state == TRACK;
  end

  assign cal_fail = state == FAIL;

  // Step the sequence
  always_ff @(posedge lck or posedge rst) begin
    if (rst) begin
      state <= WARM_START ? INJECT : RESET;
      inj_en <= 1'b0;
      timer <= '0;
      end_cycles <= '0;
      good_count <= 1'b0;
      run_seen <= 1'b0;
      recentres <= '0;
      retries <= '0;
    end else begin
      state <= state_next;

      if (state_next != state || recentre)
        timer <= '0;
      else if (timer != '1)
        timer <= timer + 13'd1;

      if (at_end && state_next == state)
        end_cycles <= end_cycles + 9'd1;
      else
        end_cycles <= '0;

      // Set injection at the end of INJECT, and clear it on every way out of lock
      inj_en <= (state == INJECT || inj_en)
                && (state_next == INJECT || state_next == TRIM || state_next == TRACK);

      // Keep a count good only with no long run of like decisions since the last one
      if (state != ACQ || recentre) begin
        good_count <= 1'b0;
        run_seen <= 1'b0;
      end else if (count_valid) begin
        good_count <= count == TARGET && !run_seen && !long_run;
        run_seen <= 1'b0;
      end else if (long_run) begin
        run_seen <= 1'b1;
      end

      if (state_next == BAND)
        recentres <= '0;
      else if (recentre)
        recentres <= recentres + 2'd1;

      if (restart)
        retries <= '0;
      else if (retry && state_next == BAND)
        retries <= retries + 2'd1;
      else if (state == TRACK && int'(timer) >= TRACK_CYCLES - 1)
        retries <= '0;
    end
  end

endmodule
