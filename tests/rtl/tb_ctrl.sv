// gc_ctrl sequence testbench

`timescale 1ps/1ps

module tb_ctrl;

  localparam real REF_PERIOD = 4000.0;
  localparam real BAND_STEP = 0.025;
  localparam real FINE_STEP = 9.0e-5;
  localparam real TRIM_STEP = 0.1;
  localparam real APD_OFFSET = 0.3;
  localparam int  STATE_BAND = 1;
  localparam int  STATE_ACQ = 2;
  localparam int  STATE_TRIM = 4;
  localparam int  STATE_TRACK = 5;
  localparam int  STATE_FAIL = 6;

  logic        lck = 1'b0;
  logic        rst = 1'b0;
  logic        bb_early = 1'b0;
  logic        apd_early = 1'b0;
  logic        fb_div = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [11:0] fine;
  logic [8:0]  trim;
  logic [4:0]  n;
  logic        inj_en;
  logic [2:0]  state;
  logic        locked;
  logic        cal_fail;
  logic        settled;

  // Ring period at band 0, fine 0, and the bang-bang offset at trim 256
  real         ring_base = 166.0;
  real         bb_offset = -5.0;
  real         phase = 0.0;
  real         period;
  real         error_ps;
  bit          injecting = 1'b0;
  int          pattern_cycles = 0;
  int          pattern_early = 0;
  int          pattern_index = 0;
  int          passed = 0;
  int          failed = 0;

  int          cycles;
  int          first_band;
  logic [11:0] first_fine;
  logic [15:0] data;
  bit          steady;

  gc_ctrl dut (
    .lck(lck), .rst(rst), .bb_early(bb_early), .apd_early(apd_early), .fb_div(fb_div),
    .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .fine(fine), .trim(trim), .n(n), .inj_en(inj_en), .state(state),
    .locked(locked), .cal_fail(cal_fail), .settled(settled)
  );

  always #(REF_PERIOD / 2) lck = !lck;

  // Model the loop once a reference cycle
  // The reference edge is the falling edge of lck. Without injection the ring's phase runs free
  // and slips a whole cycle at a time; with injection each cycle starts from the reference.
  always @(negedge lck) begin
    period = ring_base * (1.0 + BAND_STEP * band) * (1.0 + FINE_STEP * fine);
    if (injecting) begin
      phase = n * period - REF_PERIOD;
      error_ps = phase;
    end else begin
      phase = phase + n * period - REF_PERIOD;
      error_ps = phase;
    end
    bb_early <= error_ps < bb_offset + TRIM_STEP * (real'(trim) - 256.0);

    // Replace the decisions by a fixed pattern, a given number of early ones in every 64
    if (pattern_cycles > 0) begin
      bb_early <= pattern_index % 64 < pattern_early;
      pattern_index++;
      pattern_cycles--;
    end
    apd_early <= injecting ? error_ps > -APD_OFFSET : 1'b0;

    // The divider takes inj_en at the start of a count
    injecting = inj_en;

    if (phase > REF_PERIOD / 2) begin
      phase = phase - REF_PERIOD;
    end else begin
      if (phase < -REF_PERIOD / 2) begin
        phase = phase + REF_PERIOD;
        #500 fb_div = 1'b1;
        #200 fb_div = 1'b0;
      end
      #(1000 + 0.2 * phase) fb_div = 1'b1;
      #200 fb_div = 1'b0;
    end
  end

  task automatic check(input string name, input logic ok);
    if (ok === 1'b1) begin
      passed++;
      $display("pass: %s", name);
    end else begin
      failed++;
      $display("FAIL %s at %0t: state %0d band %0d fine %0d trim %0d inj_en %b cal_fail %b",
               name, $time, state, band, fine, trim, inj_en, cal_fail);
    end
  endtask

  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge lck);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge lck);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    @(negedge lck);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  // Wait for a state, a bounded number of cycles
  task automatic wait_state(input int wanted, input int limit, output int cycles);
    cycles = 0;
    while (state != 3'(wanted) && cycles < limit) begin
      @(posedge lck);
      cycles++;
    end
    #10;
  endtask

  // Drive whole 64-cycle windows of the lock detector with a fixed share of early decisions
  task automatic drive_windows(input int windows, input int early);
    while (dut.lock_detector.position != '0) begin
      @(posedge lck);
      #10;
    end
    pattern_index = 0;
    pattern_early = early;
    pattern_cycles = 64 * windows;
    repeat (64 * windows) @(posedge lck);
    #10;
  endtask

  // Restart from BAND and wait for lock
  task automatic relock(input string name);
    write_reg(4'h0, 16'h0001);
    wait_state(STATE_TRACK, 10000, cycles);
    repeat (100) @(posedge lck);
    #10;
    check(name, state == 3'(STATE_TRACK) && locked);
  endtask

  task automatic reset_dut();
    phase = 0.0;
    injecting = 1'b0;
    rst = 1'b1;
    #5000 rst = 1'b0;
  endtask

  initial begin
    $display("cold start at N = 16");
    reset_dut();
    wait_state(STATE_ACQ, 1000, cycles);
    check("band search ends within 1000 cycles", state == 3'(STATE_ACQ));
    first_band = int'(band);
    $display("band %0d after %0d cycles", band, cycles);
    wait_state(STATE_TRIM, 5000, cycles);
    check("ACQ reaches TRIM with injection on", state == 3'(STATE_TRIM) && inj_en);
    $display("TRIM after %0d more cycles at band %0d fine %0d", cycles, band, fine);
    check("fine within 25 to 75 % of its range", fine >= 12'd1024 && fine <= 12'd3072);
    wait_state(STATE_TRACK, 4000, cycles);
    check("trim settles into TRACK", state == 3'(STATE_TRACK) && settled);
    $display("TRACK after %0d more cycles at trim %0d", cycles, trim);
    repeat (100) @(posedge lck);
    #10;
    check("locked in TRACK", locked && inj_en && !cal_fail);
    read_reg(4'h8, data);
    check("status register reads TRACK and locked", data[2:0] == 3'd5 && data[3] && !data[4]);

    $display("N outside 14 to 19 refused");
    write_reg(4'h1, 16'd20);
    read_reg(4'h8, data);
    check("error bit set and lock kept", data[5] && state == 3'(STATE_TRACK) && n == 5'd16);

    $display("write of N restarts from BAND");
    write_reg(4'h1, 16'd18);
    @(posedge lck);
    #10;
    check("N taken and BAND entered", n == 5'd18 && state == 3'(STATE_BAND) && !inj_en);
    read_reg(4'h8, data);
    check("error bit cleared by a valid N", !data[5]);
    wait_state(STATE_TRACK, 10000, cycles);
    repeat (100) @(posedge lck);
    #10;
    check("locked again at N = 18", state == 3'(STATE_TRACK) && locked);
    $display("band %0d fine %0d trim %0d at N = 18", band, fine, trim);

    $display("loss of lock and recovery");
    ring_base = ring_base * 0.8;
    wait_state(STATE_BAND, 10000, cycles);
    check("a frequency step beyond fine's span returns to BAND", state == 3'(STATE_BAND));
    $display("BAND after %0d cycles", cycles);
    wait_state(STATE_TRACK, 10000, cycles);
    repeat (100) @(posedge lck);
    #10;
    check("locked again after the step", state == 3'(STATE_TRACK) && locked);

    $display("warm start from the registers");
    write_reg(4'h4, {11'd0, band});
    write_reg(4'h5, {4'd0, fine});
    write_reg(4'h6, {7'd0, trim});
    write_reg(4'h0, 16'h0003);
    @(posedge lck);
    #10;
    check("warm restart enters INJECT", state == 3'd3);
    @(posedge lck);
    #10;
    check("then TRIM with injection on", state == 3'(STATE_TRIM) && inj_en);
    wait_state(STATE_TRACK, 2000, cycles);
    check("warm restart settles without BAND or ACQ", state == 3'(STATE_TRACK));

    $display("loss-of-lock rule in TRACK");
    repeat (100) @(posedge lck);
    drive_windows(3, 48);
    drive_windows(1, 32);
    check("three lopsided windows keep lock", state == 3'(STATE_TRACK) && locked && inj_en);
    drive_windows(3, 48);
    drive_windows(3, 16);
    drive_windows(1, 32);
    check("a window lopsided the other way starts the count again",
          state == 3'(STATE_TRACK) && locked);
    drive_windows(5, 47);
    drive_windows(5, 17);
    check("47 of 64 alike is not lopsided", state == 3'(STATE_TRACK) && locked);
    drive_windows(3, 16);
    @(posedge lck);
    #10;
    check("the third lopsided window in a row keeps lock", state == 3'(STATE_TRACK) && locked);
    drive_windows(1, 16);
    @(posedge lck);
    #10;
    check("the fourth lopsided window in a row returns to BAND with injection off",
          state == 3'(STATE_BAND) && !inj_en && !locked);
    relock("locked again after four lopsided windows");

    $display("codes at an end in TRACK");
    write_reg(4'h5, 16'd4095);
    write_reg(4'h0, 16'h0008);
    wait_state(STATE_BAND, 4, cycles);
    check("fine held at 4095 returns to BAND with injection off",
          state == 3'(STATE_BAND) && !inj_en);
    write_reg(4'h5, 16'd2048);
    relock("locked again after fine at its end");
    write_reg(4'h6, 16'd511);
    write_reg(4'h0, 16'h0010);
    wait_state(STATE_BAND, 4, cycles);
    check("trim held at 511 returns to BAND with injection off",
          state == 3'(STATE_BAND) && !inj_en);
    write_reg(4'h6, 16'd256);
    relock("locked again after trim at its end");

    $display("band search ending at band 0");
    ring_base = 225.6;
    reset_dut();
    wait_state(STATE_TRACK, 10000, cycles);
    repeat (100) @(posedge lck);
    #10;
    check("a DCO that needs band 0 locks there", band == 5'd0 && locked);
    $display("band %0d fine %0d trim %0d", band, fine, trim);

    $display("band search ending at band 31");
    ring_base = 110.9;
    reset_dut();
    wait_state(STATE_TRACK, 10000, cycles);
    repeat (100) @(posedge lck);
    #10;
    check("a DCO that needs band 31 locks there", band == 5'd31 && locked);
    $display("band %0d fine %0d trim %0d", band, fine, trim);

    $display("calibration that cannot succeed");
    ring_base = 300.0;
    reset_dut();
    wait_state(STATE_FAIL, 20000, cycles);
    check("slow DCO ends in CAL_FAIL", cal_fail && state == 3'(STATE_FAIL));
    $display("CAL_FAIL after %0d cycles at band %0d fine %0d", cycles, band, fine);
    first_band = int'(band);
    first_fine = fine;
    steady = 1'b1;
    for (int k = 0; k < 300; k++) begin
      @(posedge lck);
      #10;
      steady &= cal_fail && !inj_en && band == first_band[4:0] && fine == first_fine;
    end
    check("CAL_FAIL holds injection off and the codes", steady);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "gc_ctrl sequence checks failed");
    $finish;
  end

endmodule
