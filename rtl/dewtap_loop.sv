`timescale 1ns / 1ps
// One calibration loop (delay or duty) read through the shared comparator. Each chop phase keeps
// its own code, with a successive-approximation search and then a tracker, and the two phases
// take alternate decisions, so the comparator's and the path's offsets land on opposite sides of
// the balance. Each phase averages 16 decisions from its tracker's first reversal, and the loop
// holds the mean of the two averages in half steps.

module dewtap_loop #(
  parameter int WIDTH          = 6,
  parameter int SETTLE_CYCLES  = 19,
  parameter int TIMEOUT_CYCLES = 960,
  parameter int NEAR_RAIL      = 3
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             search,
  input  logic             decision,
  output logic             strobe,
  output logic             phase,
  output logic [WIDTH-1:0] code,
  output logic             half,
  output logic             busy,
  output logic             timed_out,
  output logic             rail,
  output logic             searched,
  output logic             search_high,
  output logic             search_low
);

  localparam int AVERAGE       = 16;
  localparam int SUM_WIDTH     = WIDTH + 4;
  localparam int SETTLE_WIDTH  = $clog2(SETTLE_CYCLES);
  localparam int TIMEOUT_WIDTH = $clog2(TIMEOUT_CYCLES);

  localparam logic [WIDTH-1:0]         TOP_BIT      = WIDTH'(1) << (WIDTH - 1);
  localparam logic [WIDTH-1:0]         FULL_SCALE   = '1;
  localparam logic [WIDTH-1:0]         NEAR_TOP     = FULL_SCALE - 1'b1;
  localparam logic [WIDTH-1:0]         SEARCH_LOW   = WIDTH'(NEAR_RAIL);
  localparam logic [WIDTH-1:0]         SEARCH_HIGH  = FULL_SCALE - WIDTH'(NEAR_RAIL);
  localparam logic [SETTLE_WIDTH-1:0]  SETTLE_LAST  = SETTLE_WIDTH'(SETTLE_CYCLES - 1);
  localparam logic [TIMEOUT_WIDTH-1:0] TIMEOUT_LAST = TIMEOUT_WIDTH'(TIMEOUT_CYCLES - 1);

  // The next phase's code is applied as the strobe falls, and a decision returns three cycles
  // after its strobe, so a phase's state is up to date well before its next turn.
  if (SETTLE_CYCLES < 3) $error("dewtap_loop needs a settling wait of at least 3 cycles");

  // per-phase state
  logic [1:0][WIDTH-1:0]     phase_code;   // search result so far, then the tracker's code
  logic [1:0][WIDTH-1:0]     trial_bit;    // bit under test, zero once the search is done
  logic [1:0]                decided;
  logic [1:0]                last_up;
  logic [1:0]                reversed;
  logic [1:0]                late;         // no reversal within the time-out
  logic [1:0]                done;         // averaged, or late
  logic [1:0][4:0]           count;
  logic [1:0][SUM_WIDTH-1:0] sum;

  // both outcomes of the returning decision
  logic [WIDTH-1:0]          tagged_code, tagged_bit;
  logic [WIDTH-1:0]          current_code, kept_code, raised_code, lowered_code;
  logic [WIDTH-1:0]          next_bit;
  logic                      searching, search_ends;
  logic                      kept_rail, dropped_rail, raised_rail, lowered_rail;
  logic                      kept_high, kept_low, dropped_high, dropped_low;
  logic                      averaging, was_decided, was_up, was_reversed;
  logic [SUM_WIDTH-1:0]      accumulated;
  logic [4:0]                counted;

  logic [SETTLE_WIDTH-1:0]   settle_count;
  logic [TIMEOUT_WIDTH-1:0]  elapsed;
  logic                      expired;
  logic                      strobe_d1, strobe_d2;
  logic                      phase_d1, phase_d2;
  logic                      consume;
  logic                      up;
  logic                      complete;
  logic                      finished;
  logic [1:0][SUM_WIDTH-1:0] used;
  logic [SUM_WIDTH:0]        total;
  logic [WIDTH:0]            held;

  assign complete  = busy && &done;
  assign timed_out = |late;
  assign searched  = busy && trial_bit == '0;

  // settling wait, strobe and applied code
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy         <= 1'b0;
      strobe       <= 1'b0;
      phase        <= 1'b0;
      code         <= TOP_BIT;
      half         <= 1'b0;
      settle_count <= '0;
    end else if (start) begin
      busy         <= 1'b1;
      strobe       <= 1'b0;
      phase        <= 1'b0;
      if (search) code <= TOP_BIT;
      half         <= 1'b0;
      settle_count <= SETTLE_LAST;
    end else if (finished) begin
      busy  <= 1'b0;
      code  <= held[WIDTH:1];
      half  <= held[0];
    end else if (complete) begin
      strobe <= 1'b0;
      phase  <= 1'b0;
    end else if (busy) begin
      if (strobe) begin
        strobe       <= 1'b0;
        phase        <= ~phase;
        code         <= phase_code[~phase] | trial_bit[~phase];
        settle_count <= SETTLE_LAST;
      end else if (settle_count == '0)
        strobe <= 1'b1;
      else
        settle_count <= settle_count - 1'b1;
    end

  // chop phase at each strobe, delayed as the decision is through the synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      strobe_d1 <= 1'b0;
      strobe_d2 <= 1'b0;
      phase_d1  <= 1'b0;
      phase_d2  <= 1'b0;
    end else if (start) begin
      strobe_d1 <= 1'b0;
      strobe_d2 <= 1'b0;
    end else begin
      strobe_d1 <= strobe;
      strobe_d2 <= strobe_d1;
      phase_d1  <= phase;
      phase_d2  <= phase_d1;
    end

  // time-out for the first reversal
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      elapsed <= '0;
      expired <= 1'b0;
    end else if (start) begin
      elapsed <= '0;
      expired <= 1'b0;
    end else if (busy && !expired) begin
      if (elapsed == TIMEOUT_LAST) expired <= 1'b1;
      else                         elapsed <= elapsed + 1'b1;
    end

  assign tagged_code = phase_code[phase_d1];
  assign tagged_bit  = trial_bit[phase_d1];

  // Both outcomes are prepared from the phase tagged one stage earlier, so the decision leaving
  // the synchroniser only selects between them. The phase's state cannot change in between,
  // because its decisions are two settling waits apart.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current_code <= '0;
      kept_code    <= '0;
      raised_code  <= '0;
      lowered_code <= '0;
      next_bit     <= '0;
      searching    <= 1'b0;
      search_ends  <= 1'b0;
      kept_rail    <= 1'b0;
      dropped_rail <= 1'b0;
      raised_rail  <= 1'b0;
      lowered_rail <= 1'b0;
      kept_high    <= 1'b0;
      kept_low     <= 1'b0;
      dropped_high <= 1'b0;
      dropped_low  <= 1'b0;
      averaging    <= 1'b0;
      was_decided  <= 1'b0;
      was_up       <= 1'b0;
      was_reversed <= 1'b0;
      accumulated  <= '0;
      counted      <= '0;
    end else begin
      current_code <= tagged_code;
      kept_code    <= tagged_code | tagged_bit;
      raised_code  <= (tagged_code == FULL_SCALE) ? FULL_SCALE : tagged_code + 1'b1;
      lowered_code <= (tagged_code == '0) ? '0 : tagged_code - 1'b1;
      next_bit     <= tagged_bit >> 1;
      searching    <= tagged_bit != '0;
      search_ends  <= tagged_bit == WIDTH'(1);
      kept_rail    <= (tagged_code | tagged_bit) == FULL_SCALE;
      dropped_rail <= tagged_code == '0;
      raised_rail  <= tagged_code >= NEAR_TOP;
      lowered_rail <= tagged_code <= WIDTH'(1);
      kept_high    <= (tagged_code | tagged_bit) >= SEARCH_HIGH;
      kept_low     <= (tagged_code | tagged_bit) <= SEARCH_LOW;
      dropped_high <= tagged_code >= SEARCH_HIGH;
      dropped_low  <= tagged_code <= SEARCH_LOW;
      averaging    <= reversed[phase_d1] && !done[phase_d1];
      was_decided  <= decided[phase_d1];
      was_up       <= last_up[phase_d1];
      was_reversed <= reversed[phase_d1];
      accumulated  <= sum[phase_d1] + SUM_WIDTH'(tagged_code);
      counted      <= count[phase_d1] + 1'b1;
    end

  assign consume = busy && strobe_d2 && !complete;
  assign up      = decision ^ phase_d2;

  // search, trackers and averages
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase_code  <= '0;
      trial_bit   <= '0;
      decided     <= '0;
      last_up     <= '0;
      reversed    <= '0;
      late        <= '0;
      done        <= '0;
      count       <= '0;
      sum         <= '0;
      rail        <= 1'b0;
      search_high <= 1'b0;
      search_low  <= 1'b0;
    end else if (start) begin
      for (int k = 0; k < 2; k++) begin
        phase_code[k] <= search ? '0 : code;
        trial_bit[k]  <= search ? TOP_BIT : '0;
      end
      decided     <= '0;
      last_up     <= '0;
      reversed    <= '0;
      late        <= '0;
      done        <= '0;
      count       <= '0;
      sum         <= '0;
      rail        <= 1'b0;
      search_high <= 1'b0;
      search_low  <= 1'b0;
    end else if (busy) begin
      for (int k = 0; k < 2; k++) begin
        if (expired && !reversed[k]) begin
          late[k] <= 1'b1;
          done[k] <= 1'b1;
        end

        if (consume && int'(phase_d2) == k) begin
          if (searching) begin
            phase_code[k] <= up ? kept_code : current_code;
            trial_bit[k]  <= next_bit;
            if (search_ends && (up ? kept_rail : dropped_rail)) rail <= 1'b1;
            // a search that ends within NEAR_RAIL codes of a rail
            if (search_ends && (up ? kept_high : dropped_high)) search_high <= 1'b1;
            if (search_ends && (up ? kept_low : dropped_low))   search_low  <= 1'b1;
          end else begin
            phase_code[k] <= up ? raised_code : lowered_code;
            decided[k]    <= 1'b1;
            last_up[k]    <= up;
            if (up ? raised_rail : lowered_rail) rail <= 1'b1;

            // average the codes at which the decisions were taken
            if (averaging) begin
              sum[k]   <= accumulated;
              count[k] <= counted;
              if (counted == 5'(AVERAGE)) done[k] <= 1'b1;
            end else if (!was_reversed && was_decided && up != was_up && !expired) begin
              reversed[k] <= 1'b1;
              sum[k]      <= SUM_WIDTH'(current_code);
              count[k]    <= 5'd1;
            end
          end
        end
      end
    end

  // held code in half steps, rounded to the nearest half step, one cycle after the last decision
  for (genvar k = 0; k < 2; k++) begin : phase_sum
    assign used[k] = late[k] ? {phase_code[k], 4'b0000} : sum[k];
  end

  assign total = (SUM_WIDTH + 1)'(used[0]) + (SUM_WIDTH + 1)'(used[1]) + (SUM_WIDTH + 1)'(8);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held     <= '0;
      finished <= 1'b0;
    end else begin
      held     <= total[SUM_WIDTH:4];
      finished <= complete && !finished && !start;
    end

endmodule
