`timescale 1ns / 1ps
// Comparator offset trim: six-decision search with the comparator inputs shorted, five for the
// signed code and one for the half step

module dewtap_trim #(
  parameter int SETTLE_CYCLES = 13
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       decision,
  output logic       strobe,
  output logic       zero,
  output logic [4:0] trim,
  output logic       trim_half,
  output logic       busy,
  output logic       rail
);

  localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES);
  localparam logic [SETTLE_WIDTH-1:0] SETTLE_LAST = SETTLE_WIDTH'(SETTLE_CYCLES - 1);

  typedef enum logic [1:0] {SETTLE, STROBE, DECIDE, APPLY} step_t;

  step_t                   step;
  logic [SETTLE_WIDTH-1:0] settle_count;
  logic [5:0]              result;      // {code, half} in offset binary, 32 is a trim of zero
  logic [5:0]              trial_bit;
  logic                    strobe_d1;
  logic                    strobe_d2;

  // Each trial waits for its decision, because the next trial depends on it. A decision of 1
  // means the offset is positive, and a higher trim lowers it. The sixth trial adds the half step
  // to the code found, so the search leaves at most half a step of positive offset.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy         <= 1'b0;
      step         <= SETTLE;
      settle_count <= '0;
      strobe       <= 1'b0;
      zero         <= 1'b0;
      trim         <= '0;
      trim_half    <= 1'b0;
      result       <= '0;
      trial_bit    <= '0;
      rail         <= 1'b0;
    end else if (start) begin
      busy         <= 1'b1;
      step         <= SETTLE;
      settle_count <= SETTLE_LAST;
      strobe       <= 1'b0;
      zero         <= 1'b1;
      trim         <= '0;
      trim_half    <= 1'b0;
      result       <= '0;
      trial_bit    <= 6'b100000;
      rail         <= 1'b0;
    end else if (busy)
      case (step)
        SETTLE:
          if (settle_count == '0) begin
            strobe <= 1'b1;
            step   <= STROBE;
          end else
            settle_count <= settle_count - 1'b1;

        STROBE: begin
          strobe <= 1'b0;
          step   <= DECIDE;
        end

        DECIDE:
          if (strobe_d2) begin
            if (decision) result <= result | trial_bit;
            trial_bit <= trial_bit >> 1;
            step      <= APPLY;
          end

        APPLY:
          if (trial_bit == '0) begin
            {trim, trim_half} <= result ^ 6'b100000;
            zero <= 1'b0;
            busy <= 1'b0;
            rail <= result == 6'd0 || result == 6'd63;
          end else begin
            {trim, trim_half} <= (result | trial_bit) ^ 6'b100000;
            settle_count <= SETTLE_LAST;
            step         <= SETTLE;
          end
      endcase

  // decision tags, aligned with the synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      strobe_d1 <= 1'b0;
      strobe_d2 <= 1'b0;
    end else begin
      strobe_d1 <= strobe;
      strobe_d2 <= strobe_d1;
    end

endmodule
