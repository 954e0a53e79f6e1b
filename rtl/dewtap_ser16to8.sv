`timescale 1ns / 1ps
// Word clock divider and 16:8 stage on clk250

module dewtap_ser16to8 (
  input  logic        clk250,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic        word_clk,
  output logic [7:0]  ser_data
);

  logic high_byte;

  // The divider takes its next state from the byte select, which toggles with it, so the word
  // clock net reaches clock pins only and is never data.
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      high_byte <= 1'b1;
      word_clk  <= 1'b0;
    end else begin
      high_byte <= ~high_byte;
      word_clk  <= high_byte;
    end

  // The low byte is taken half a word period after the word changes and the high byte on the
  // next rising word_clk edge, just before the word changes again, so no copy of it is kept.
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n)         ser_data <= '0;
    else if (high_byte) ser_data <= word[15:8];
    else                ser_data <= word[7:0];

endmodule
