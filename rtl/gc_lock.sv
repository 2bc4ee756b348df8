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
  localparam int RUN_LIMIT = 16;

  logic [WINDOW-1:0] history;
  logic [6:0]        ones;
  logic [6:0]        filled;
  logic [4:0]        run;
  logic              full;
  logic              lopsided;

  // Judge the last 64 decisions
  assign full = int'(filled) >= WINDOW;
  assign lopsided = full && (int'(ones) >= ALIKE || int'(ones) <= WINDOW - ALIKE);
  assign balanced = full && !lopsided;
  // Judge balance in TRACK only, because fine may still be pulling in while trim settles
  assign lost = (tracking && (lopsided || trim_end)) || ((trimming || tracking) && fine_end);
  assign long_run = int'(run) > RUN_LIMIT;

  // Slide the window and time the run of like decisions
  always_ff @(posedge lck or posedge rst) begin
    if (rst) begin
      history <= '0;
      ones <= '0;
      filled <= '0;
      run <= '0;
    end else if (clear) begin
      history <= '0;
      ones <= '0;
      filled <= '0;
      run <= '0;
    end else begin
      history <= {history[WINDOW-2:0], bb_early};
      ones <= ones + 7'(bb_early) - 7'(history[WINDOW-1]);
      if (!full)
        filled <= filled + 7'd1;

      if (run == '0 || bb_early != history[0])
        run <= 5'd1;
      else if (!long_run)
        run <= run + 5'd1;
    end
  end

endmodule
