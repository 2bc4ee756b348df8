// gc_band band search and frequency count

`timescale 1ps/1ps

module gc_band #(
  parameter logic [4:0] BAND_RESET = 5'd16
) (
  input  logic       lck,
  input  logic       rst,
  input  logic       fb_div,
  input  logic       search,
  input  logic       measure,
  input  logic       load,
  input  logic [4:0] preset,
  input  logic       step_up,
  input  logic       step_down,
  output logic [4:0] band,
  output logic       search_done,
  output logic       count_valid,
  output logic [7:0] count
);

  localparam int WINDOW_CYCLES = 64;
  localparam int SETTLE_CYCLES = 4;
  localparam int HOLD_CYCLES = 12;
  localparam logic [7:0] TARGET = 8'd64;
  localparam logic [4:0] BAND_FIRST = 5'd16;

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] GATE = 2'd2;
  localparam logic [1:0] HOLD = 2'd3;

  logic [1:0] phase;
  logic [6:0] timer;
  logic [3:0] quiet;
  logic       gate;
  logic       gate_meta;
  logic       gate_fb;
  logic [7:0] edges_fb;
  logic [7:0] count_meta;
  logic [7:0] count_sync;
  logic [7:0] base;
  logic [7:0] edges;
  logic       held;
  logic       read;

  logic       searching;
  logic       final_count;
  logic [2:0] bit_index;
  logic [4:0] kept;
  logic [4:0] kept_next;
  logic       keep;
  logic       have_rejected;
  logic [7:0] rejected_count;
  logic       take_next;

  // Count fb_div edges while the synchronised gate is open
  always_ff @(posedge fb_div or posedge rst) begin
    if (rst) begin
      gate_meta <= 1'b0;
      gate_fb <= 1'b0;
      edges_fb <= '0;
    end else begin
      gate_meta <= gate;
      gate_fb <= gate_meta;
      if (gate_fb)
        edges_fb <= edges_fb + 8'd1;
    end
  end

  // Bring the held count into the lck domain
  // The count is multi-bit but is only read HOLD_CYCLES after the gate closes, by which time
  // the slowest fb_div (about 8 ns) has stopped it, so the two flops never see it change.
  always_ff @(posedge lck or posedge rst) begin
    if (rst) begin
      count_meta <= '0;
      count_sync <= '0;
    end else begin
      count_meta <= edges_fb;
      count_sync <= count_meta;
    end
  end

  assign gate = phase == GATE;
  assign held = int'(quiet) >= HOLD_CYCLES;
  assign read = phase == HOLD && held;
  assign edges = count_sync - base;

  // Pick the next trial of the binary search
  // A higher band is slower, so a count above 64 keeps the trial bit.
  assign keep = edges > TARGET;
  assign kept_next = keep ? band : kept;

  // Take the upper neighbour when it lies nearer 64. It is the last rejected trial.
  assign take_next = have_rejected && keep && (edges - TARGET) > (TARGET - rejected_count);

  // Run the count windows and the search
  always_ff @(posedge lck or posedge rst) begin
    if (rst) begin
      phase <= IDLE;
      timer <= '0;
      quiet <= '0;
      base <= '0;
      band <= BAND_RESET;
      searching <= 1'b0;
      final_count <= 1'b0;
      bit_index <= '0;
      kept <= '0;
      have_rejected <= 1'b0;
      rejected_count <= '0;
      search_done <= 1'b0;
      count_valid <= 1'b0;
      count <= '0;
    end else begin
      search_done <= 1'b0;
      count_valid <= 1'b0;
      timer <= timer + 7'd1;

      if (gate)
        quiet <= '0;
      else if (!held)
        quiet <= quiet + 4'd1;

      if (search) begin
        band <= BAND_FIRST;
        kept <= '0;
        bit_index <= 3'd4;
        searching <= 1'b1;
        final_count <= 1'b0;
        have_rejected <= 1'b0;
        phase <= SETTLE;
        timer <= '0;
      end else if (load || step_up || step_down) begin
        if (load) begin
          band <= preset;
          searching <= 1'b0;
        end else if (step_up && band != '1) begin
          band <= band + 5'd1;
        end else if (step_down && band != '0) begin
          band <= band - 5'd1;
        end
        phase <= measure ? SETTLE : IDLE;
        timer <= '0;
      end else begin
        case (phase)
          IDLE: begin
            if (measure) begin
              phase <= SETTLE;
              timer <= '0;
            end
          end

          SETTLE: begin
            if (int'(timer) >= SETTLE_CYCLES - 1 && held) begin
              base <= count_sync;
              phase <= GATE;
              timer <= '0;
            end
          end

          GATE: begin
            if (int'(timer) == WINDOW_CYCLES - 1) begin
              phase <= HOLD;
              timer <= '0;
            end
          end

          HOLD: begin
            if (read) begin
              count <= edges;
              count_valid <= 1'b1;
              phase <= (searching || measure) ? SETTLE : IDLE;
              timer <= '0;

              if (searching && !final_count) begin
                kept <= kept_next;
                if (!keep) begin
                  have_rejected <= 1'b1;
                  rejected_count <= edges;
                end
                if (bit_index == '0) begin
                  final_count <= 1'b1;
                  band <= kept_next;
                end else begin
                  bit_index <= bit_index - 3'd1;
                  band <= kept_next | (5'd1 << (bit_index - 3'd1));
                end
              end else if (searching) begin
                if (take_next)
                  band <= band + 5'd1;
                searching <= 1'b0;
                search_done <= 1'b1;
                phase <= measure ? SETTLE : IDLE;
              end
            end
          end
        endcase

        if (!measure && !searching && phase != HOLD)
          phase <= IDLE;
      end
    end
  end

endmodule
