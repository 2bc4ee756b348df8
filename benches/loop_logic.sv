// loop_logic co-simulation wrapper

`timescale 1ps/1ps

module loop_logic #(
  parameter int BAND_PRESET = 16,
  parameter int FINE_PRESET = 2048,
  parameter int TRIM_PRESET = 256,
  parameter int N = 16,
  parameter string LOG_FILE = "loop_logic.log"
) (
  input  logic [4:0]  digital_in,
  output logic [25:0] codes,
  output logic [6:0]  status
);

  logic        lck;
  logic        bb_early;
  logic        apd_early;
  logic        rst;
  logic        fb_div;
  logic [11:0] fine;
  logic [8:0]  trim;
  logic [4:0]  band;
  logic [4:0]  n;
  logic        inj_en;
  logic        settled;

  // Unpack ports
  assign {lck, bb_early, apd_early, rst, fb_div} = digital_in;

  // The ivlng shim carries at most 32 bits a port, so the 33 output bits are split in two.
  assign codes = {fine, trim, band};
  assign status = {n, inj_en, settled};

  gc_ctrl #(
    .BAND_PRESET(5'(BAND_PRESET)),
    .FINE_PRESET(12'(FINE_PRESET)),
    .TRIM_PRESET(9'(TRIM_PRESET)),
    .N_PRESET(5'(N)),
    .WARM_START(1'b1)
  ) ctrl (
    .lck(lck),
    .rst(rst),
    .bb_early(bb_early),
    .apd_early(apd_early),
    .fb_div(fb_div),
    .reg_write(1'b0),
    .reg_addr(4'd0),
    .reg_wdata(16'd0),
    .reg_rdata(),
    .band(band),
    .fine(fine),
    .trim(trim),
    .n(n),
    .inj_en(inj_en),
    .state(),
    .locked(),
    .cal_fail(),
    .settled(settled)
  );

  // Open log
  // A plusarg value follows '+' rather than '=' because ngspice reads '=' inside a .model string
  // as a parameter expression.
  string log_name;
  integer log_fd;
  initial begin
    log_name = LOG_FILE;
    void'($value$plusargs("log+%s", log_name));
    log_fd = $fopen(log_name, "w");
    if (log_fd == 0)
      $fatal(1, "loop_logic cannot open %s", log_name);
    $fwrite(log_fd, "# time_ps bb_early apd_early fine fine_integrator trim trim_accumulator");
    $fwrite(log_fd, " reversals gear settled\n");
    $fflush(log_fd);
  end

  // Log each lck cycle
  // The line is written 1 ps after the edge, once the registers have taken their new values.
  time edge_time;
  logic bb_sampled;
  logic apd_sampled;
  always @(posedge lck) begin
    edge_time = $time;
    bb_sampled = bb_early;
    apd_sampled = apd_early;
    #1;
    $fwrite(log_fd, "%0d %b %b %0d %.3f %0d %0d %0d %0d %b\n",
            edge_time, bb_sampled, apd_sampled, fine,
            real'(ctrl.loop_filter.integrator) / 8.0, trim,
            ctrl.realignment.accumulator, ctrl.realignment.reversals,
            ctrl.realignment.narrow_gear, settled);
    $fflush(log_fd);
  end

endmodule
