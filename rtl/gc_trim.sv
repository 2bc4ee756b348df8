// gc_trim realignment integrator

`timescale 1ps/1ps

module gc_trim #(
  parameter logic [8:0] TRIM_RESET = 9'd256
) (
  input  logic              lck,
  input  logic              rst,
  input  logic              enable,
  input  logic              apd_early,
  input  logic [8:0]        preset,
  input  logic              load,
  output logic [8:0]        trim,
  output logic signed [5:0] accumulator,
  output logic [3:0]        reversals,
  output logic              narrow_gear,
  output logic              settled,
  output logic              trim_end
);

  localparam int L_WIDE = 4;
  localparam int L_NARROW = 16;
  localparam int TRIM_MAX = 2**9 - 1;
  localparam int QUIET_CYCLES = 4 * L_NARROW;
  localparam int REST_CYCLES = 4 * L_WIDE;

  int                limit;
  int                sum;
  int                onward;
  logic              step_up;
  logic              step_down;
  logic              stepped;
  logic              last_down;
  logic              last_down_next;
  logic              reversal;
  logic              repeat_step;
  logic              narrow_next;
  logic              restart;
  logic [3:0]        reversals_next;
  logic [6:0]        quiet;
  logic [6:0]        quiet_next;
  logic [4:0]        rest;
  logic [4:0]        rest_next;
  logic              rested;
  logic              walked;
  logic              settled_once;
  logic signed [5:0] accumulator_next;
  logic signed [5:0] reference;
  logic signed [5:0] reference_base;
  logic signed [5:0] reference_next;

  // Trim whose decisions stay balanced within the wide gear counts as two reversals, with or
  // without a reversal before. Without noise the loop can rest at a code it walked to and never
  // reverse.
  assign rested = int'(rest) >= REST_CYCLES;
  assign narrow_gear = reversals >= 4'd2 || rested;
  assign limit = narrow_gear ? L_NARROW : L_WIDE;

  // Count votes toward a step
  always_comb begin
    sum = apd_early ? int'(accumulator) - 1 : int'(accumulator) + 1;
    step_up = sum >= limit;
    step_down = sum <= -limit;
    accumulator_next = (step_up || step_down) ? '0 : 6'(sum);
  end

  // Detect a step against the previous one
  assign reversal = stepped && ((step_down && !last_down) || (step_up && last_down));
  assign repeat_step = stepped && ((step_down && last_down) || (step_up && !last_down));
  assign reversals_next = (reversal && reversals != '1) ? reversals + 4'd1 : reversals;
  assign last_down_next = (step_up || step_down) ? step_down : last_down;

  // A gear narrowed by rest alone is given back when trim then steps twice the same way before it
  // first settles. Decisions balance at TRIM's start while the fine loop has not yet moved e_k,
  // and a trim that narrowed there would walk one code in 16 cycles after it.
  assign walked = rested && repeat_step && reversals_next < 4'd2 && !settled_once;

  // Count wide-gear cycles at rest after the first reversal
  always_comb begin
    if (walked)
      rest_next = '0;
    else if (narrow_gear || step_up || step_down
        || int'(accumulator_next) > L_WIDE / 2 || int'(accumulator_next) < -(L_WIDE / 2))
      rest_next = rested ? rest : '0;
    else
      rest_next = rest + 5'd1;
  end

  // Measure the votes onward from the last step
  // A balanced trim dithers between two codes, so the accumulator may run to the far limit and
  // step back. Only votes that would carry trim further the way it last stepped, more than L/2
  // from the reference, or a second step that way, restart the count.
  assign narrow_next = reversals_next >= 4'd2 || rested;
  assign reference_base = reversal ? 6'sd0 : reference;

  always_comb begin
    onward = int'(accumulator_next) - int'(reference_base);
    if (last_down_next)
      onward = -onward;
    restart = !narrow_next || repeat_step || onward > L_NARROW / 2;
  end

  // Count quiet cycles in the narrow gear
  always_comb begin
    if (restart) begin
      quiet_next = '0;
      reference_next = accumulator_next;
    end else begin
      quiet_next = int'(quiet) < QUIET_CYCLES ? quiet + 7'd1 : quiet;
      reference_next = reference_base;
    end
  end

  assign settled = int'(quiet) >= QUIET_CYCLES;
  assign trim_end = (trim == '0) || (trim == '1);

  // Update on lck
  always_ff @(posedge lck or posedge rst) begin
    if (rst) begin
      trim <= TRIM_RESET;
      accumulator <= '0;
      reversals <= '0;
      stepped <= 1'b0;
      last_down <= 1'b0;
      quiet <= '0;
      rest <= '0;
      reference <= '0;
      settled_once <= 1'b0;
    end else if (load) begin
      trim <= preset;
      accumulator <= '0;
      reversals <= '0;
      stepped <= 1'b0;
      last_down <= 1'b0;
      quiet <= '0;
      rest <= '0;
      reference <= '0;
      settled_once <= 1'b0;
    end else if (enable) begin
      accumulator <= accumulator_next;
      rest <= rest_next;
      reversals <= reversals_next;
      quiet <= quiet_next;
      reference <= reference_next;
      last_down <= last_down_next;
      if (settled)
        settled_once <= 1'b1;

      if (step_up || step_down)
        stepped <= 1'b1;

      if (step_up && int'(trim) < TRIM_MAX)
        trim <= trim + 9'd1;
      else if (step_down && trim != '0)
        trim <= trim - 9'd1;
    end
  end

endmodule
