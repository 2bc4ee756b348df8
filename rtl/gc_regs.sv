// gc_regs register block

`timescale 1ps/1ps

module gc_regs #(
  parameter logic [4:0]  BAND_PRESET = 5'd16,
  parameter logic [11:0] FINE_PRESET = 12'd2048,
  parameter logic [8:0]  TRIM_PRESET = 9'd256,
  parameter logic [4:0]  N_PRESET = 5'd16,
  parameter bit          WARM_START = 1'b0
) (
  input  logic        lck,
  input  logic        rst,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  // The top two data bits belong to no field
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] reg_rdata,

  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        settled,
  input  logic        inj_en,
  input  logic [1:0]  retries,
  input  logic [4:0]  band,
  input  logic [11:0] fine,
  input  logic [8:0]  trim,
  input  logic [7:0]  count,

  output logic [4:0]  n,
  output logic        restart,
  output logic        restart_warm,
  output logic        warm_start,
  output logic        override_band,
  output logic        override_fine,
  output logic        override_trim,
  output logic        injection_off,
  output logic [3:0]  kp_wide,
  output logic [5:0]  ki_wide,
  output logic [3:0]  kp_narrow,
  output logic [5:0]  ki_narrow,
  output logic [4:0]  band_preset,
  output logic [11:0] fine_preset,
  output logic [8:0]  trim_preset,
  output logic [7:0]  count_gain
);

  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_N = 4'h1;
  localparam logic [3:0] ADDR_GAIN_WIDE = 4'h2;
  localparam logic [3:0] ADDR_GAIN_NARROW = 4'h3;
  localparam logic [3:0] ADDR_BAND = 4'h4;
  localparam logic [3:0] ADDR_FINE = 4'h5;
  localparam logic [3:0] ADDR_TRIM = 4'h6;
  localparam logic [3:0] ADDR_COUNT_GAIN = 4'h7;
  localparam logic [3:0] ADDR_STATUS = 4'h8;
  localparam logic [3:0] ADDR_BAND_NOW = 4'h9;
  localparam logic [3:0] ADDR_FINE_NOW = 4'hA;
  localparam logic [3:0] ADDR_TRIM_NOW = 4'hB;

  localparam logic [4:0] N_MIN = 5'd14;
  localparam logic [4:0] N_MAX = 5'd19;

  logic n_ok;
  logic error;

  assign n_ok = reg_wdata[4:0] >= N_MIN && reg_wdata[4:0] <= N_MAX;

  // Write registers
  always_ff @(posedge lck or posedge rst) begin
    if (rst) begin
      n <= N_PRESET;
      restart <= 1'b0;
      restart_warm <= 1'b0;
      warm_start <= WARM_START;
      override_band <= 1'b0;
      override_fine <= 1'b0;
      override_trim <= 1'b0;
      injection_off <= 1'b0;
      kp_wide <= 4'd15;
      ki_wide <= 6'd8;
      kp_narrow <= 4'd2;
      ki_narrow <= 6'd1;
      band_preset <= BAND_PRESET;
      fine_preset <= FINE_PRESET;
      trim_preset <= TRIM_PRESET;
      count_gain <= 8'd32;
      error <= 1'b0;
    end else begin
      restart <= 1'b0;
      restart_warm <= 1'b0;

      if (reg_write) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            warm_start <= reg_wdata[1];
            override_band <= reg_wdata[2];
            override_fine <= reg_wdata[3];
            override_trim <= reg_wdata[4];
            injection_off <= reg_wdata[5];
            restart <= reg_wdata[0];
            restart_warm <= reg_wdata[0] && reg_wdata[1];
          end

          // A refused N leaves N and the loop as they are
          ADDR_N: begin
            if (n_ok) begin
              n <= reg_wdata[4:0];
              error <= 1'b0;
              restart <= 1'b1;
            end else begin
              error <= 1'b1;
            end
          end

          ADDR_GAIN_WIDE: begin
            kp_wide <= reg_wdata[3:0];
            ki_wide <= reg_wdata[13:8];
          end

          ADDR_GAIN_NARROW: begin
            kp_narrow <= reg_wdata[3:0];
            ki_narrow <= reg_wdata[13:8];
          end

          ADDR_BAND: band_preset <= reg_wdata[4:0];
          ADDR_FINE: fine_preset <= reg_wdata[11:0];
          ADDR_TRIM: trim_preset <= reg_wdata[8:0];
          ADDR_COUNT_GAIN: count_gain <= reg_wdata[7:0];
          default: ;
        endcase
      end
    end
  end

  // Read registers
  always_comb begin
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {10'd0, injection_off, override_trim, override_fine,
                                 override_band, warm_start, 1'b0};
      ADDR_N: reg_rdata = {11'd0, n};
      ADDR_GAIN_WIDE: reg_rdata = {2'd0, ki_wide, 4'd0, kp_wide};
      ADDR_GAIN_NARROW: reg_rdata = {2'd0, ki_narrow, 4'd0, kp_narrow};
      ADDR_BAND: reg_rdata = {11'd0, band_preset};
      ADDR_FINE: reg_rdata = {4'd0, fine_preset};
      ADDR_TRIM: reg_rdata = {7'd0, trim_preset};
      ADDR_COUNT_GAIN: reg_rdata = {8'd0, count_gain};
      ADDR_STATUS: reg_rdata = {6'd0, retries, inj_en, settled, error, cal_fail, locked, state};
      ADDR_BAND_NOW: reg_rdata = {count, 3'd0, band};
      ADDR_FINE_NOW: reg_rdata = {4'd0, fine};
      ADDR_TRIM_NOW: reg_rdata = {7'd0, trim};
      default: reg_rdata = '0;
    endcase
  end

endmodule
