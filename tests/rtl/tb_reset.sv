// gc_ctrl reset test

`timescale 1ps/1ps

module tb_reset;

  localparam int CYCLES = 3000;
  localparam int REF_HALF = 2000;

  logic        lck = 1'b0;
  logic        rst = 1'b0;
  logic        fb_div = 1'b0;
  logic        bb_early = 1'b0;
  logic        apd_early = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = 4'h8;
  logic [15:0] reg_wdata = '0;
  logic [31:0] lfsr = 32'hace1_2468;
  int          unknowns = 0;
  int          edges = 0;
  bit          checking = 1'b0;

  logic [15:0] cold_rdata;
  logic [4:0]  cold_band;
  logic [11:0] cold_fine;
  logic [8:0]  cold_trim;
  logic [4:0]  cold_n;
  logic        cold_inj_en;
  logic [2:0]  cold_state;
  logic        cold_locked;
  logic        cold_cal_fail;
  logic        cold_settled;

  logic [15:0] warm_rdata;
  logic [4:0]  warm_band;
  logic [11:0] warm_fine;
  logic [8:0]  warm_trim;
  logic [4:0]  warm_n;
  logic        warm_inj_en;
  logic [2:0]  warm_state;
  logic        warm_locked;
  logic        warm_cal_fail;
  logic        warm_settled;

  gc_ctrl cold (
    .lck(lck), .rst(rst), .bb_early(bb_early), .apd_early(apd_early), .fb_div(fb_div),
    .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(cold_rdata),
    .band(cold_band), .fine(cold_fine), .trim(cold_trim), .n(cold_n), .inj_en(cold_inj_en),
    .state(cold_state), .locked(cold_locked), .cal_fail(cold_cal_fail), .settled(cold_settled)
  );

  gc_ctrl #(
    .BAND_PRESET(5'd9), .FINE_PRESET(12'd2050), .TRIM_PRESET(9'd300), .N_PRESET(5'd18),
    .WARM_START(1'b1)
  ) warm (
    .lck(lck), .rst(rst), .bb_early(bb_early), .apd_early(apd_early), .fb_div(fb_div),
    .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(warm_rdata),
    .band(warm_band), .fine(warm_fine), .trim(warm_trim), .n(warm_n), .inj_en(warm_inj_en),
    .state(warm_state), .locked(warm_locked), .cal_fail(warm_cal_fail), .settled(warm_settled)
  );

  // Run the reference clock and a divided ring near its rate
  always #REF_HALF lck = !lck;
  always #1950 fb_div = !fb_div;

  // Change the decisions and the read address mid-cycle from a fixed-seed LFSR
  always @(negedge lck) begin
    lfsr <= {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    bb_early <= lfsr[3];
    apd_early <= lfsr[7];
    reg_addr <= lfsr[11:8];
  end

  // Count unknown outputs at every edge
  // A reduction XOR is x when any bit is x or z. Icarus gives a wrong $isunknown on a
  // concatenation.
  task automatic count_unknown(input string name, input logic value);
    if (value === 1'bx) begin
      unknowns++;
      if (unknowns <= 20)
        $display("unknown %s at %0t", name, $time);
    end
  endtask

  always @(posedge lck) begin
    if (checking) begin
      #1;
      edges++;
      count_unknown("cold reg_rdata", ^cold_rdata);
      count_unknown("cold band", ^cold_band);
      count_unknown("cold fine", ^cold_fine);
      count_unknown("cold trim", ^cold_trim);
      count_unknown("cold n", ^cold_n);
      count_unknown("cold inj_en", ^cold_inj_en);
      count_unknown("cold state", ^cold_state);
      count_unknown("cold locked", ^cold_locked);
      count_unknown("cold cal_fail", ^cold_cal_fail);
      count_unknown("cold settled", ^cold_settled);
      count_unknown("warm reg_rdata", ^warm_rdata);
      count_unknown("warm band", ^warm_band);
      count_unknown("warm fine", ^warm_fine);
      count_unknown("warm trim", ^warm_trim);
      count_unknown("warm n", ^warm_n);
      count_unknown("warm inj_en", ^warm_inj_en);
      count_unknown("warm state", ^warm_state);
      count_unknown("warm locked", ^warm_locked);
      count_unknown("warm cal_fail", ^warm_cal_fail);
      count_unknown("warm settled", ^warm_settled);
    end
  end

  initial begin
    // Assert reset across two clock edges
    $display("asserting reset");
    #700 rst = 1'b1;
    checking = 1'b1;
    #(4 * REF_HALF);
    $display("releasing reset");
    rst = 1'b0;

    // Run from reset with random decisions
    $display("running %0d cycles", CYCLES);
    repeat (CYCLES) @(posedge lck);
    #10;
    $display("checked %0d edges; cold state %0d band %0d fine %0d trim %0d; warm state %0d",
             edges, cold_state, cold_band, cold_fine, cold_trim, warm_state);

    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0)
      $fatal(1, "unknown outputs after reset");
    $finish;
  end

endmodule
