// gc_loopf bang-bang loop filter

`timescale 1ps/1ps

module gc_loopf #(
  parameter logic [11:0] FINE_RESET = 12'd2048
) (
  input  logic        lck,
  input  logic        rst,
  input  logic        enable,
  input  logic        bb_early,
  input  logic        mdll_mode,
  input  logic        narrow_gear,
  input  logic [3:0]  kp_wide,
  input  logic [5:0]  ki_wide,
  input  logic [3:0]  kp_narrow,
  input  logic [5:0]  ki_narrow,
  input  logic [11:0] preset,
  input  logic        load,
  output logic [11:0] fine,
  output logic [14:0] integrator,
  output logic        fine_end
);

  localparam int INTEGRATOR_MAX = 2**15 - 1;
  localparam int FINE_MAX = 2**12 - 1;

  // A loaded code sits at half an LSB, so the first code change needs four like decisions either way.
  localparam logic [2:0] HALF_LSB = 3'b100;

  logic [3:0]  kp;
  logic [5:0]  ki;
  logic [14:0] integrator_next;
  logic [11:0] fine_next;
  logic [11:0] integer_part;
  int          sum;
  int          code;

  // Select gear
  assign kp = narrow_gear ? kp_narrow : kp_wide;
  assign ki = narrow_gear ? ki_narrow : ki_wide;

  // Integrate in eighths of an LSB
  always_comb begin
    sum = bb_early ? int'(integrator) + int'(ki) : int'(integrator) - int'(ki);
    if (sum < 0)
      integrator_next = '0;
    else if (sum > INTEGRATOR_MAX)
      integrator_next = '1;
    else
      integrator_next = 15'(sum);
  end

  // Add proportional path in PLL mode
  assign integer_part = integrator_next[14:3];

  always_comb begin
    code = int'(integer_part);
    if (!mdll_mode)
      code = bb_early ? code + int'(kp) : code - int'(kp);
    if (code < 0)
      fine_next = '0;
    else if (code > FINE_MAX)
      fine_next = '1;
    else
      fine_next = 12'(code);
  end

  // Update on lck
  always_ff @(posedge lck or posedge rst) begin
    if (rst) begin
      integrator <= {FINE_RESET, HALF_LSB};
      fine <= FINE_RESET;
    end else if (load) begin
      integrator <= {preset, HALF_LSB};
      fine <= preset;
    end else if (enable) begin
      integrator <= integrator_next;
      fine <= fine_next;
    end
  end

  // Judge the end on the integrator, because the proportional step moves fine off an end in PLL mode
  assign fine_end = (integrator[14:3] == '0) || (integrator[14:3] == '1);

endmodule
