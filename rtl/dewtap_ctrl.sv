`timescale 1ns / 1ps
// Control logic of the dewtap lane. It divides clk250 by two for the word clock, passes tx_data
// or a PRBS to the 16:8 stage, and holds the driver presets behind the register port. Its
// sequencer trains the lane through the one comparator: offset trim, delay lock, then duty
// calibration, and holds every code through idle.

module dewtap_ctrl #(
  parameter int TRIM_SETTLE_CYCLES    = 13,   // 104 ns
  parameter int DLL_SETTLE_CYCLES     = 19,   // 152 ns
  parameter int DCC_SETTLE_CYCLES     = 13,   // 104 ns
  parameter int DLL_TIMEOUT_CYCLES    = 960,  // 48 decisions
  parameter int DCC_TIMEOUT_CYCLES    = 672,  // 48 decisions
  parameter int PRESET_TIMEOUT_CYCLES = 64
) (
  input  logic        clk250,
  input  logic        rst_n,
  output logic        word_clk,
  input  logic [15:0] tx_data,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic [7:0]  ser_data,
  input  logic        cmp_q,
  output logic        cmp_clk,
  output logic        cmp_sel,
  output logic        cmp_zero,
  output logic        chop,
  output logic [4:0]  cmp_trim,
  output logic        cmp_trim_half,
  output logic [5:0]  dll_code,
  output logic        dll_half,
  output logic [4:0]  dcc_code,
  output logic        dcc_half,
  output logic [3:0]  dcc_bank,
  output logic [2:0]  seg_pre,
  output logic [5:0]  seg_main,
  output logic [3:0]  seg_post,
  output logic        ready,
  output logic        idle,
  output logic [5:0]  flags
);

  logic        serial_rst_n;
  logic        word_rst_n;
  logic        decision;

  logic        train;
  logic        idle_request;
  logic        prbs_on;
  logic        prbs15;
  logic [2:0]  target_pre;
  logic [5:0]  target_main;
  logic [3:0]  target_post;

  logic        trim_start, dll_start, dcc_start, search;
  logic        trim_busy, dll_busy, dcc_busy;
  logic        trim_strobe, dll_strobe, dcc_strobe;
  logic        dll_phase, dcc_phase;
  logic        trim_rail, dll_rail, dcc_rail;
  logic        dll_timed_out, dcc_timed_out, preset_timed_out;
  logic        dcc_searched, dcc_search_high, dcc_search_low;
  logic [3:0]  state;
  logic        training;

  logic [15:0] prbs_word;
  logic [15:0] word;

  // resets and clocks
  dewtap_sync2 serial_reset (.clk(clk250),   .rst_n(rst_n), .d(1'b1), .q(serial_rst_n));
  dewtap_sync2 word_reset   (.clk(word_clk), .rst_n(rst_n), .d(1'b1), .q(word_rst_n));

  // data path
  dewtap_prbs prbs (
    .clk    (word_clk),
    .rst_n  (word_rst_n),
    .run    (prbs_on && !idle),
    .prbs15 (prbs15),
    .word   (prbs_word)
  );

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n)  word <= '0;
    else if (idle)    word <= '0;
    else if (prbs_on) word <= prbs_word;
    else              word <= tx_data;

  dewtap_ser16to8 serializer (
    .clk250   (clk250),
    .rst_n    (serial_rst_n),
    .word     (word),
    .word_clk (word_clk),
    .ser_data (ser_data)
  );

  // registers
  dewtap_regs registers (
    .clk           (word_clk),
    .rst_n         (word_rst_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .train         (train),
    .idle_request  (idle_request),
    .prbs_on       (prbs_on),
    .prbs15        (prbs15),
    .target_pre    (target_pre),
    .target_main   (target_main),
    .target_post   (target_post),
    .ready         (ready),
    .idle          (idle),
    .training      (training),
    .flags         (flags),
    .dll_code      (dll_code),
    .dll_half      (dll_half),
    .dcc_code      (dcc_code),
    .dcc_half      (dcc_half),
    .dcc_bank      (dcc_bank),
    .cmp_trim      (cmp_trim),
    .cmp_trim_half (cmp_trim_half)
  );

  // sequencer
  dewtap_sequencer #(
    .PRESET_TIMEOUT_CYCLES (PRESET_TIMEOUT_CYCLES)
  ) sequencer (
    .clk              (word_clk),
    .rst_n            (word_rst_n),
    .train            (train),
    .idle_request     (idle_request),
    .target_pre       (target_pre),
    .target_main      (target_main),
    .target_post      (target_post),
    .trim_busy        (trim_busy),
    .dll_busy         (dll_busy),
    .dcc_busy         (dcc_busy),
    .dcc_searched     (dcc_searched),
    .dcc_search_high  (dcc_search_high),
    .dcc_search_low   (dcc_search_low),
    .loop_timed_out   (dll_timed_out || dcc_timed_out),
    .trim_start       (trim_start),
    .dll_start        (dll_start),
    .dcc_start        (dcc_start),
    .search           (search),
    .cmp_sel          (cmp_sel),
    .seg_pre          (seg_pre),
    .seg_main         (seg_main),
    .seg_post         (seg_post),
    .dcc_bank         (dcc_bank),
    .preset_timed_out (preset_timed_out),
    .state            (state),
    .ready            (ready),
    .idle             (idle),
    .training         (training)
  );

  // comparator and loops
  dewtap_sync2 decision_sync (.clk(word_clk), .rst_n(word_rst_n), .d(cmp_q), .q(decision));

  dewtap_trim #(
    .SETTLE_CYCLES (TRIM_SETTLE_CYCLES)
  ) trim (
    .clk       (word_clk),
    .rst_n     (word_rst_n),
    .start     (trim_start),
    .decision  (decision),
    .strobe    (trim_strobe),
    .zero      (cmp_zero),
    .trim      (cmp_trim),
    .trim_half (cmp_trim_half),
    .busy      (trim_busy),
    .rail      (trim_rail)
  );

  dewtap_loop #(
    .WIDTH          (6),
    .SETTLE_CYCLES  (DLL_SETTLE_CYCLES),
    .TIMEOUT_CYCLES (DLL_TIMEOUT_CYCLES)
  ) delay_loop (
    .clk         (word_clk),
    .rst_n       (word_rst_n),
    .start       (dll_start),
    .search      (search),
    .decision    (decision),
    .strobe      (dll_strobe),
    .phase       (dll_phase),
    .code        (dll_code),
    .half        (dll_half),
    .busy        (dll_busy),
    .timed_out   (dll_timed_out),
    .rail        (dll_rail),
    .searched    (),
    .search_high (),
    .search_low  ()
  );

  dewtap_loop #(
    .WIDTH          (5),
    .SETTLE_CYCLES  (DCC_SETTLE_CYCLES),
    .TIMEOUT_CYCLES (DCC_TIMEOUT_CYCLES)
  ) duty_loop (
    .clk         (word_clk),
    .rst_n       (word_rst_n),
    .start       (dcc_start),
    .search      (search),
    .decision    (decision),
    .strobe      (dcc_strobe),
    .phase       (dcc_phase),
    .code        (dcc_code),
    .half        (dcc_half),
    .busy        (dcc_busy),
    .timed_out   (dcc_timed_out),
    .rail        (dcc_rail),
    .searched    (dcc_searched),
    .search_high (dcc_search_high),
    .search_low  (dcc_search_low)
  );

  // Only one loop runs at a time and the idle ones hold their strobe and phase low, so these ORs
  // of flops cannot glitch.
  assign cmp_clk = trim_strobe | dll_strobe | dcc_strobe;
  assign chop    = dll_phase | dcc_phase;

  assign flags = {trim_rail, preset_timed_out, dcc_rail, dcc_timed_out, dll_rail, dll_timed_out};

endmodule
