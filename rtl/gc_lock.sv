// gc_lock lock and loss-of-lock detector

`timescale 1ps/1ps

module gc_lock (
  input  logic lck,
  input  logic rst,
  input  logic clear,
  input  logic trimming,
  input  logic tracking,
  input  logic bb_early,
  input  logic fine_end,
  input  logic trim_end,
  output logic lost,
  output logic balanced,
  output logic long_run
);

  localparam int WINDOW = 64;
  localparam int ALIKE = 48;
  localparam int LOPSIDED_WINDOWS = 4;
  localparam int RUN_LIMIT = 16;

  logic [5:0] position;
  logic [6:0] ones;
  logic [6:0] total;
  logic [2:0] streak;
  logic       streak_early;
  logic       window_end;
  logic       lopsided;
  logic       early_side;
  logic       one_sided;
  logic       last_decision;
  logic [4:0] run;

  // Judge each 64-cycle window as it ends
  assign total = ones + 7'(bb_early);
  assign window_end = int'(position) == WINDOW - 1;
  assign lopsided = int'(total) >= ALIKE || int'(total) <= WINDOW - ALIKE;
  assign early_side = int'(total) > WINDOW / 2;

  // A slewing loop gives single lopsided windows, and a lost one keeps them coming one way.
  // Only TRACK judges the windows, because fine may still be pulling in while trim settles.
  assign one_sided = int'(streak) >= LOPSIDED_WINDOWS;
  assign lost = (tracking && (one_sided || trim_end)) || ((trimming || tracking) && fine_end);
  assign long_run = int'(run) > RUN_LIMIT;

  always_ff @(posedge lck or posedge rst) begin
    if (rst) begin
      position <= '0;
      ones <= '0;
      streak <= '0;
      streak_early <= 1'b0;
      balanced <= 1'b0;
      last_decision <= 1'b0;
      run <= '0;
    end else if (clear) begin
      position <= '0;
      ones <= '0;
      streak <= '0;
      streak_early <= 1'b0;
      balanced <= 1'b0;
      last_decision <= 1'b0;
      run <= '0;
    end else begin
      position <= position + 6'd1;
      last_decision <= bb_early;

      // Count lopsided windows in a row, all leaning the same way
      if (window_end) begin
        ones <= '0;
        streak_early <= early_side;
        if (!lopsided) begin
          streak <= '0;
          balanced <= 1'b1;
        end else if (streak == '0 || early_side != streak_early) begin
          streak <= 3'd1;
        end else if (!one_sided) begin
          streak <= streak + 3'd1;
        end
      end else begin
        ones <= total;
      end

      // Time the run of like decisions
      if (run == '0 || bb_early != last_decision)
        run <= 5'd1;
      else if (!long_run)
        run <= run + 5'd1;
    end
  end

endmodule
