`timescale 1ns / 1ps
// Word clock divider and 16:8 stage on clk250

module dewtap_ser16to8 (
  input  logic        clk250,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic        word_clk,
  output logic [7:0]  ser_data
);

  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) word_clk <= 1'b0;
    else        word_clk <= ~word_clk;

  // The low byte is taken half a word period after the word changes and the high byte on the
  // next rising word_clk edge, just before the word changes again, so no copy of it is kept.
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n)        ser_data <= '0;
    else if (word_clk) ser_data <= word[7:0];
    else               ser_data <= word[15:8];

endmodule
