// Smoke test of dewtap_ctrl on a comparator with straight-line loops, in plain Icarus
`timescale 1ns / 1ps

module dewtap_ctrl_smoke;

  logic        clk250 = 1'b0;
  logic        rst_n;
  logic [15:0] tx_data = 16'hA5A5;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic        cmp_q = 1'b0;

  logic        word_clk;
  logic [7:0]  reg_rdata;
  logic [7:0]  ser_data;
  logic        cmp_clk, cmp_sel, cmp_zero, chop;
  logic [4:0]  cmp_trim;
  logic        cmp_trim_half;
  logic [5:0]  dll_code;
  logic        dll_half;
  logic [4:0]  dcc_code;
  logic        dcc_half;
  logic [3:0]  dcc_bank;
  logic [2:0]  seg_pre;
  logic [5:0]  seg_main;
  logic [3:0]  seg_post;
  logic        ready, idle;
  logic [5:0]  flags;

  int failures = 0;

  dewtap_ctrl dut (.*);

  always #2 clk250 = ~clk250;

  // plant: balances and path offsets in codes, comparator offset and trim step in mV, 1 mV a code;
  // the duty balance is given at bank code 4 and moves six codes for each bank code
  real dll_balance  = 30.3;
  real dll_path     = 0.8;
  real dcc_balance  = 20.7;
  real dcc_path     = -1.2;
  real cmp_offset   = 3.1;
  real trim_step    = 0.5;

  function automatic real trimmed_offset();
    return cmp_offset - ($signed(cmp_trim) + 0.5 * cmp_trim_half) * trim_step;
  endfunction

  function automatic real comparator_input();
    real code, balance, path, sign;
    if (cmp_zero) return trimmed_offset();
    code    = cmp_sel ? dcc_code + 0.5 * dcc_half : dll_code + 0.5 * dll_half;
    balance = cmp_sel ? dcc_balance + 6.0 * (int'(dcc_bank) - 4) : dll_balance;
    path    = cmp_sel ? dcc_path : dll_path;
    sign    = chop ? -1.0 : 1.0;
    return sign * (balance - code) + path + trimmed_offset();
  endfunction

  always @(posedge cmp_clk) cmp_q <= #1 comparator_input() > 0.0;

  // settling wait before every strobe
  realtime last_change = 0;
  int strobes = 0;

  always @(dll_code, dll_half, dcc_code, dcc_half, dcc_bank, chop, cmp_sel, cmp_zero, cmp_trim,
           cmp_trim_half)
    last_change = $realtime;

  always @(posedge cmp_clk) begin
    realtime needed;
    needed = (!cmp_zero && !cmp_sel) ? 150.0 : 100.0;
    strobes++;
    if ($realtime - last_change < needed) begin
      $display("FAIL strobe at %0t ns only %0t ns after a code change", $realtime,
               $realtime - last_change);
      failures++;
    end
  end

  // driver total during preset walks
  always @(posedge word_clk)
    if (rst_n && seg_pre + seg_main + seg_post != 32) begin
      $display("FAIL driver total %0d units at %0t ns", seg_pre + seg_main + seg_post, $realtime);
      failures++;
    end

  // preset walk ended before the trim
  always @(posedge word_clk)
    if (dut.state == 4'd2 && {seg_pre, seg_main, seg_post} !==
        {dut.target_pre, dut.target_main, dut.target_post}) begin
      $display("FAIL trim started at %0t ns before the preset was loaded", $realtime);
      failures++;
    end

  // register port, driven away from the word clock edge
  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge word_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge word_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    @(negedge word_clk);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  task automatic expect_reg(input logic [3:0] address, input logic [7:0] expected,
                            input string what);
    logic [7:0] data;
    read_reg(address, data);
    if (data !== expected) begin
      $display("FAIL %s: register %h reads %h, expected %h", what, address, data, expected);
      failures++;
    end
  endtask

  task automatic expect_close(input string what, input real value, input real target,
                              input real window);
    if (value - target > window || target - value > window) begin
      $display("FAIL %s = %0.2f, expected %0.2f within %0.2f", what, value, target, window);
      failures++;
    end else
      $display("ok   %s = %0.2f (target %0.2f)", what, value, target);
  endtask

  task automatic wait_trained(input int limit_cycles, output realtime took);
    realtime started = $realtime;
    int n = 0;
    repeat (4) @(posedge word_clk);
    while ((dut.state != 4'd5 || dut.training) && n < limit_cycles) begin
      @(posedge word_clk);
      n++;
    end
    took = $realtime - started;
    if (n >= limit_cycles) begin
      $display("FAIL training did not end within %0d cycles", limit_cycles);
      failures++;
    end
  endtask

  // reference PRBS, one bit at a time as in dewtap.prbs
  task automatic reference_byte(input int length, input int tap, inout logic [14:0] state,
                                output logic [7:0] result);
    logic feedback;
    for (int n = 0; n < 8; n++) begin
      feedback  = state[length-1] ^ state[tap-1];
      state     = {state[13:0], feedback};
      result[n] = feedback;
    end
  endtask

  task automatic check_prbs(input logic long, input string name);
    logic [14:0] state = '1;
    logic [7:0]  expected;
    int          errors = 0;
    write_reg(4'h0, {2'b10, long, 1'b1, 2'b00});
    do begin
      @(posedge clk250);
      #0.1;
    end while (ser_data == 8'hA5);
    for (int n = 0; n < 64; n++) begin
      if (long) reference_byte(15, 14, state, expected);
      else      reference_byte(7, 6, state, expected);
      if (ser_data !== expected) errors++;
      @(posedge clk250);
      #0.1;
    end
    if (errors) begin
      $display("FAIL %s: %0d of 64 bytes differ", name, errors);
      failures++;
    end else
      $display("ok   %s: 64 bytes match", name);
    write_reg(4'h0, 8'h20);
  endtask

  realtime cold_time, return_time, fail_time;
  logic [7:0] data;

  initial begin
    // reset
    rst_n = 1'b0;
    #50;
    // Icarus's $isunknown misreads some concatenations wider than 32 bits, so the outputs are
    // checked through their XOR, which is x whenever any bit is x or z.
    if ((^{word_clk, reg_rdata, ser_data, cmp_clk, cmp_sel, cmp_zero, chop, cmp_trim,
           cmp_trim_half, dll_code, dll_half, dcc_code, dcc_half, dcc_bank, seg_pre, seg_main,
           seg_post, ready, idle, flags}) === 1'bx) begin
      $display("FAIL an output is unknown in reset");
      failures++;
    end else
      $display("ok   every output known in reset");
    #53 rst_n = 1'b1;
    repeat (4) @(posedge word_clk);

    // presets and refused writes
    expect_reg(4'h0, 8'h20, "CTRL after reset");
    expect_reg(4'h8, 8'h00, "P0 low");
    expect_reg(4'h9, 8'd32, "P0 main");
    expect_reg(4'hA, {1'b0, 4'd6, 3'd0}, "P1 low");
    expect_reg(4'hB, 8'd26, "P1 main");
    expect_reg(4'hC, {1'b0, 4'd8, 3'd3}, "P2 low");
    expect_reg(4'hD, 8'd21, "P2 main");
    expect_reg(4'hE, {1'b0, 4'd10, 3'd0}, "P3 low");
    expect_reg(4'hF, 8'd22, "P3 main");
    write_reg(4'h6, {1'b0, 4'd8, 3'd3});
    write_reg(4'h7, 8'd20);
    write_reg(4'h8, 8'd1);
    expect_reg(4'h1, 8'h48, "STATUS after a commit of 31 units");
    expect_reg(4'hB, 8'd26, "P1 main kept");
    write_reg(4'h7, 8'd21);
    expect_reg(4'h1, 8'h40, "STATUS after an accepted write");
    write_reg(4'h3, 8'h11);
    expect_reg(4'h1, 8'h48, "STATUS after a write to DLL");
    write_reg(4'h8, 8'd1);
    expect_reg(4'h1, 8'h40, "STATUS after a commit of 32 units");
    expect_reg(4'hA, {1'b0, 4'd8, 3'd3}, "P1 low committed");
    expect_reg(4'hB, 8'd21, "P1 main committed");

    // PRBS
    check_prbs(1'b0, "PRBS7");
    check_prbs(1'b1, "PRBS15");

    // cold training
    write_reg(4'h0, 8'h21);
    wait_trained(5000, cold_time);
    $display("cold training %0.3f us, %0d strobes", cold_time / 1000.0, strobes);
    if (!ready || flags != 0 || dcc_bank != 4) begin
      $display("FAIL cold training ended with ready %b, flags %b, bank %0d", ready, flags, dcc_bank);
      failures++;
    end
    expect_close("trim residual", trimmed_offset(), 0.25 * trim_step, 0.25 * trim_step);
    expect_close("dll held", dll_code + 0.5 * dll_half, dll_balance, 0.5);
    expect_close("dcc held", dcc_code + 0.5 * dcc_half, dcc_balance, 0.5);

    // idle with drift, preset change, return
    write_reg(4'h0, 8'h32);
    repeat (4) @(posedge word_clk);
    if (!idle) begin
      $display("FAIL idle not entered");
      failures++;
    end
    strobes = 0;
    dll_balance = 22.6;
    dcc_balance = 25.4;
    repeat (200) begin
      @(posedge clk250);
      if (ser_data !== 8'h00) begin
        $display("FAIL ser_data %h in idle", ser_data);
        failures++;
        break;
      end
    end
    if (strobes != 0 || seg_pre != 0 || seg_main != 22 || seg_post != 10) begin
      $display("FAIL idle: %0d strobes, preset %0d/%0d/%0d", strobes, seg_pre, seg_main, seg_post);
      failures++;
    end else
      $display("ok   idle: no strobes, ser_data zero, P3 loaded");
    write_reg(4'h0, 8'h30);
    wait_trained(5000, return_time);
    $display("idle return %0.3f us, %0d strobes", return_time / 1000.0, strobes);
    if (!ready || flags != 0 || dcc_bank != 4) begin
      $display("FAIL idle return ended with ready %b, flags %b, bank %0d", ready, flags, dcc_bank);
      failures++;
    end
    expect_close("dll held after idle", dll_code + 0.5 * dll_half, dll_balance, 0.5);
    expect_close("dcc held after idle", dcc_code + 0.5 * dcc_half, dcc_balance, 0.5);

    // duty balance that the bank brings into the corrector's range
    dcc_balance = 32.4;
    write_reg(4'h0, 8'h21);
    wait_trained(5000, cold_time);
    $display("training with the bank %0.3f us, bank %0d, flags %b", cold_time / 1000.0, dcc_bank,
             flags);
    if (!ready || dcc_bank != 3 || flags[2]) begin
      $display("FAIL bank: ready %b, bank %0d, flags %b", ready, dcc_bank, flags);
      failures++;
    end
    expect_close("dcc held with the bank", dcc_code + 0.5 * dcc_half, dcc_balance - 6.0, 0.5);

    // duty balance beyond the bank's reach
    dcc_balance = 58.0;
    write_reg(4'h0, 8'h21);
    wait_trained(5000, fail_time);
    $display("failing training %0.3f us, bank %0d, flags %b", fail_time / 1000.0, dcc_bank, flags);
    if (ready || !flags[2] || !flags[3] || flags[1:0] != 0 || dcc_bank != 0) begin
      $display("FAIL duty out of range: ready %b, bank %0d, flags %b", ready, dcc_bank, flags);
      failures++;
    end

    if (failures) begin
      $display("SMOKE FAILED, %0d failures", failures);
      $fatal(1);
    end
    $display("SMOKE PASSED");
    $finish;
  end

endmodule
