// gc_loopf and gc_trim testbench

`timescale 1ps/1ps

module tb_loopf_trim;

  localparam logic [11:0] FINE_RESET = 12'd1000;
  localparam logic [8:0] TRIM_RESET = 9'd100;

  logic        lck = 1'b0;
  logic        rst = 1'b0;
  int          passed = 0;
  int          failed = 0;

  logic        loopf_enable = 1'b1;
  logic        bb_early = 1'b0;
  logic        mdll_mode = 1'b1;
  logic        narrow_gear = 1'b1;
  logic [3:0]  kp_wide = 4'd8;
  logic [5:0]  ki_wide = 6'd8;
  logic [3:0]  kp_narrow = 4'd2;
  logic [5:0]  ki_narrow = 6'd1;
  logic [11:0] fine_preset = 12'd0;
  logic        fine_load = 1'b0;
  logic [11:0] fine;
  logic [14:0] integrator;
  logic        fine_end;

  logic              trim_enable = 1'b1;
  logic              apd_early = 1'b0;
  logic [8:0]        trim_preset = 9'd0;
  logic              trim_load = 1'b0;
  logic [8:0]        trim;
  logic signed [5:0] accumulator;
  logic [3:0]        reversals;
  logic              trim_narrow;
  logic              settled;
  logic              trim_end;

  gc_loopf #(.FINE_RESET(FINE_RESET)) loop_filter (
    .lck(lck), .rst(rst), .enable(loopf_enable), .bb_early(bb_early), .mdll_mode(mdll_mode),
    .narrow_gear(narrow_gear), .kp_wide(kp_wide), .ki_wide(ki_wide), .kp_narrow(kp_narrow),
    .ki_narrow(ki_narrow), .preset(fine_preset), .load(fine_load), .fine(fine),
    .integrator(integrator), .fine_end(fine_end)
  );

  gc_trim #(.TRIM_RESET(TRIM_RESET)) realignment (
    .lck(lck), .rst(rst), .enable(trim_enable), .apd_early(apd_early), .preset(trim_preset), .load(trim_load),
    .trim(trim), .accumulator(accumulator), .reversals(reversals), .narrow_gear(trim_narrow),
    .settled(settled), .trim_end(trim_end)
  );

  task automatic check(input string name, input logic ok);
    if (ok === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: fine %0d integrator %0d trim %0d accumulator %0d reversals %0d",
               name, $time, fine, integrator, trim, accumulator, reversals);
    end
  endtask

  // Give one lck rising edge, with inputs changed mid-cycle
  task automatic tick(input int count = 1);
    repeat (count) begin
      #2000 lck = 1'b1;
      #2000 lck = 1'b0;
    end
  endtask

  task automatic load_fine(input logic [11:0] code);
    fine_preset = code;
    fine_load = 1'b1;
    tick();
    fine_load = 1'b0;
  endtask

  task automatic load_trim(input logic [8:0] code);
    trim_preset = code;
    trim_load = 1'b1;
    tick();
    trim_load = 1'b0;
  endtask

  // Drive decisions toward one trim direction until it steps, and return the cycles taken
  task automatic trim_step(input logic early, output int cycles);
    logic [8:0] start;
    start = trim;
    apd_early = early;
    cycles = 0;
    while (trim == start && cycles < 64) begin
      tick();
      cycles++;
    end
  endtask

  int cycles;
  int start;
  logic all_ok;

  initial begin
    $display("reset");
    #100 rst = 1'b1;
    #900;
    check("fine at reset value", fine == FINE_RESET && integrator == {FINE_RESET, 3'b100});
    check("trim at reset value", trim == TRIM_RESET && accumulator == 0 && reversals == 0);
    check("no end flags at reset", !fine_end && !trim_end && !settled && !trim_narrow);
    rst = 1'b0;

    $display("loop filter: MDLL direction and 1/8 LSB step");
    bb_early = 1'b1;
    all_ok = 1'b1;
    for (int k = 1; k <= 12; k++) begin
      tick();
      all_ok &= integrator == {FINE_RESET, 3'b100} + 15'(k);
      if (k == 3)
        check("fine held for 3 decisions from half an LSB", fine == FINE_RESET);
      if (k == 4)
        check("fine up one after 4 decisions", fine == FINE_RESET + 1);
    end
    check("bb_early = 1 adds one eighth a decision", all_ok);
    check("fine up two after 12 decisions", fine == FINE_RESET + 2);
    bb_early = 1'b0;
    tick(8);
    check("bb_early = 0 moves fine down", fine == FINE_RESET + 1 && integrator == {FINE_RESET + 12'd1, 3'b000});
    tick();
    check("fine down to reset value", fine == FINE_RESET && integrator == {FINE_RESET, 3'b111});

    $display("loop filter: wide gear");
    load_fine(12'd2000);
    check("load sets fine to preset", fine == 12'd2000 && integrator == {12'd2000, 3'b100});
    narrow_gear = 1'b0;
    bb_early = 1'b1;
    tick(3);
    check("wide integral gain of 8 eighths moves 1 LSB a decision", fine == 12'd2003);
    bb_early = 1'b0;
    tick();
    check("wide gain down", fine == 12'd2002);

    $display("loop filter: PLL mode");
    load_fine(12'd2000);
    mdll_mode = 1'b0;
    bb_early = 1'b1;
    tick();
    check("PLL early adds kp and ki", fine == 12'd2009 && integrator == {12'd2001, 3'b100});
    bb_early = 1'b0;
    tick();
    check("PLL late subtracts kp and ki", fine == 12'd1992 && integrator == {12'd2000, 3'b100});
    narrow_gear = 1'b1;
    tick();
    check("PLL narrow gear uses narrow gains", fine == 12'd1998 && integrator == {12'd2000, 3'b011});

    $display("loop filter: saturation");
    narrow_gear = 1'b0;
    load_fine(12'd4093);
    bb_early = 1'b1;
    tick(6);
    check("PLL fine holds at 4095", fine == 12'd4095 && fine_end);
    mdll_mode = 1'b1;
    tick(4);
    check("integrator holds at its top", fine == 12'd4095 && integrator == 15'h7fff && fine_end);
    bb_early = 1'b0;
    tick();
    check("fine leaves the top end at once", fine == 12'd4094 && !fine_end);
    load_fine(12'd2);
    tick(4);
    check("fine holds at 0", fine == 12'd0 && integrator == 15'd0 && fine_end);
    mdll_mode = 1'b0;
    tick();
    check("PLL fine holds at 0", fine == 12'd0 && fine_end);
    bb_early = 1'b1;
    tick();
    check("fine leaves the bottom end", fine == 12'd9 && !fine_end);

    $display("trim: direction and wide gear");
    load_trim(9'd200);
    check("load sets trim", trim == 9'd200 && accumulator == 0 && reversals == 0);
    apd_early = 1'b1;
    tick(3);
    check("apd_early = 1 counts down", trim == 9'd200 && accumulator == -3);
    tick();
    check("trim steps down after 4 decisions", trim == 9'd199 && accumulator == 0);
    trim_step(1'b1, cycles);
    check("second step down after 4", trim == 9'd198 && cycles == 4 && reversals == 0);
    trim_step(1'b0, cycles);
    check("apd_early = 0 steps up after 4", trim == 9'd199 && cycles == 4 && reversals == 1);
    check("wide gear after one reversal", !trim_narrow);
    apd_early = 1'b1;
    tick(3);
    apd_early = 1'b0;
    tick(3);
    check("votes cancel in the accumulator", trim == 9'd199 && accumulator == 0);

    $display("trim: gear change after two reversals");
    trim_step(1'b1, cycles);
    check("second reversal down", trim == 9'd198 && cycles == 4 && reversals == 2);
    check("narrow gear after two reversals", trim_narrow);
    trim_step(1'b1, cycles);
    check("narrow gear steps after 16", trim == 9'd197 && cycles == 16 && reversals == 2);

    check("not settled after a narrow step", !settled);

    $display("trim: reversal count saturates");
    all_ok = 1'b1;
    for (int k = 0; k < 16; k++) begin
      trim_step(k[0], cycles);
      all_ok &= cycles <= 32;
    end
    check("reversals stop at 15", reversals == 4'd15 && all_ok);

    $display("trim: saturation");
    load_trim(9'd1);
    trim_step(1'b1, cycles);
    check("trim reaches 0", trim == 9'd0 && trim_end);
    tick(12);
    check("trim holds at 0", trim == 9'd0 && trim_end && accumulator == 0);
    load_trim(9'd510);
    trim_step(1'b0, cycles);
    check("trim reaches 511", trim == 9'd511 && trim_end);
    tick(12);
    check("trim holds at 511", trim == 9'd511 && trim_end);
    trim_step(1'b1, cycles);
    check("trim leaves the top end", trim == 9'd510 && !trim_end);

    $display("trim: rest after one reversal");
    load_trim(9'd300);
    trim_step(1'b1, cycles);
    trim_step(1'b0, cycles);
    check("one reversal, wide gear", trim == 9'd300 && reversals == 1 && !trim_narrow);
    all_ok = 1'b1;
    for (int k = 0; k < 15; k++) begin
      apd_early = k[0];
      tick();
      all_ok &= !trim_narrow;
    end
    check("balanced votes hold the wide gear for 15 cycles", all_ok && trim == 9'd300);
    apd_early = 1'b1;
    tick();
    check("16 balanced cycles change to the narrow gear", trim_narrow && reversals == 1);
    all_ok = 1'b1;
    for (int k = 0; k < 64; k++) begin
      apd_early = k[0];
      tick();
      if (k < 62) all_ok &= !settled;
    end
    check("settled after 64 quiet cycles in the narrow gear", all_ok && settled && trim == 9'd300);
    load_trim(9'd300);
    trim_step(1'b1, cycles);
    trim_step(1'b0, cycles);
    all_ok = 1'b1;
    for (int k = 0; k < 16; k++) begin
      apd_early = (k % 6) < 3;
      tick();
      all_ok &= !trim_narrow;
    end
    check("a vote run past half the wide limit restarts the rest count", all_ok && trim == 9'd300);

    $display("trim: rest without a reversal");
    load_trim(9'd300);
    all_ok = 1'b1;
    for (int k = 0; k < 15; k++) begin
      apd_early = k[0];
      tick();
      all_ok &= !trim_narrow;
    end
    check("balanced votes from a load hold the wide gear for 15 cycles", all_ok && trim == 9'd300);
    apd_early = 1'b1;
    tick();
    check("16 balanced cycles from a load change to the narrow gear",
          trim_narrow && reversals == 0 && trim == 9'd300);

    $display("trim: a walk after rest gives back the wide gear");
    apd_early = 1'b1;
    tick(16);
    check("the first narrow step down keeps the narrow gear", trim_narrow && trim == 9'd299);
    tick(16);
    check("a second step the same way gives back the wide gear", !trim_narrow && trim == 9'd298);
    tick(4);
    check("the walk goes on one code in L = 4 cycles", !trim_narrow && trim == 9'd297);
    load_trim(9'd300);
    trim_step(1'b1, cycles);
    all_ok = 1'b1;
    for (int k = 0; k < 16; k++) begin
      apd_early = k[0];
      tick();
      if (k < 15) all_ok &= !trim_narrow;
    end
    check("16 balanced cycles after a step change to the narrow gear",
          all_ok && trim_narrow && reversals == 0 && trim == 9'd299);

    $display("trim: settling on decisions that dither");
    load_trim(9'd300);
    trim_step(1'b1, cycles);
    trim_step(1'b0, cycles);
    trim_step(1'b1, cycles);
    check("narrow gear at the second reversal, last step down",
          trim == 9'd299 && reversals == 2 && trim_narrow && !settled);
    all_ok = 1'b1;
    for (int k = 0; k < 62; k++) begin
      apd_early = k[0];
      tick();
      all_ok &= !settled;
    end
    check("alternating decisions not settled before 4L cycles", all_ok && accumulator == 0);
    apd_early = 1'b1;
    tick();
    check("alternating decisions settle in the 4L-th cycle", settled && trim == 9'd299);
    apd_early = 1'b0;
    all_ok = 1'b1;
    for (int k = 0; k < 15; k++) begin
      tick();
      all_ok &= settled;
    end
    check("a run back toward a reversal keeps settled", all_ok && accumulator == 14);
    tick(2);
    check("a step back to the other code keeps settled", settled && trim == 9'd300
          && accumulator == 0 && reversals == 3);
    tick(8);
    check("votes L/2 onward keep settled", settled && accumulator == 8);
    tick();
    check("a vote run past L/2 onward restarts the count", !settled && accumulator == 9);
    all_ok = 1'b1;
    for (int k = 0; k < 63; k++) begin
      apd_early = k[0];
      tick();
      all_ok &= !settled;
    end
    apd_early = 1'b1;
    tick();
    check("an accumulator parked off zero settles after 4L cycles", all_ok && settled
          && accumulator == 9 && trim == 9'd300);
    apd_early = 1'b0;
    tick(6);
    check("votes within L/2 of the reference keep settled", settled && accumulator == 15);
    tick();
    check("a second step the same way restarts the count", !settled && trim == 9'd301
          && accumulator == 0);
    all_ok = 1'b1;
    for (int k = 0; k < 64; k++) begin
      apd_early = k[0];
      tick();
      if (k < 63) all_ok &= !settled;
    end
    check("alternating decisions settle again after the restart", all_ok && settled);

    $display("enable low holds both loops");
    loopf_enable = 1'b0;
    trim_enable = 1'b0;
    start = int'(fine);
    bb_early = 1'b1;
    apd_early = 1'b1;
    tick(40);
    check("fine and trim held with enable low", int'(fine) == start && trim == 9'd301
          && accumulator == 0);
    loopf_enable = 1'b1;
    trim_enable = 1'b1;
    tick(16);
    check("both loops resume with enable high", fine != 12'(start) && trim == 9'd300);

    $display("reset during operation");
    #100 rst = 1'b1;
    #100;
    check("reset returns both codes", fine == FINE_RESET && trim == TRIM_RESET && reversals == 0);
    // Icarus 13 reports a known concatenation as unknown to $isunknown, so an XOR reduction finds X and Z.
    check("no unknown outputs", (^{fine, integrator, fine_end, trim, accumulator, reversals,
                                   trim_narrow, settled, trim_end}) !== 1'bx);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "gc_loopf and gc_trim checks failed");
    $finish;
  end

endmodule
