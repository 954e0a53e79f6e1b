`timescale 1ns / 1ps
// PRBS7 and PRBS15 words, first bit in bit 0

module dewtap_prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        prbs15,
  output logic [15:0] word
);

  localparam logic [15:0] SEED = '1;

  logic [15:0] history;
  logic        running_prbs15;
  logic [15:0] source;

  // Each new bit is a[n] = a[n-6] ^ a[n-7] (PRBS7) or a[n-14] ^ a[n-15] (PRBS15). History bit
  // 15 is the newest bit sent.
  function automatic logic [15:0] next_word(input logic [15:0] last, input logic long);
    logic [31:0] bits;
    bits[15:0] = last;
    for (int n = 16; n < 32; n++)
      bits[n] = long ? bits[n-14] ^ bits[n-15] : bits[n-6] ^ bits[n-7];
    return bits[31:16];
  endfunction

  // restart from the seed when the sequence changes
  assign source = (prbs15 != running_prbs15) ? SEED : history;
  assign word   = next_word(source, prbs15);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history        <= SEED;
      running_prbs15 <= 1'b0;
    end else begin
      history        <= run ? word : SEED;
      running_prbs15 <= prbs15;
    end

endmodule
