`timescale 1ns / 1ps
// Register port: control, staged and committed presets, status read-back

module dewtap_regs (
  input  logic       clk,
  input  logic       rst_n,

  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic       train,
  output logic       idle_request,
  output logic       prbs_on,
  output logic       prbs15,
  output logic [2:0] target_pre,
  output logic [5:0] target_main,
  output logic [3:0] target_post,

  input  logic       ready,
  input  logic       idle,
  input  logic       training,
  input  logic [5:0] flags,
  input  logic [5:0] dll_code,
  input  logic       dll_half,
  input  logic [4:0] dcc_code,
  input  logic       dcc_half,
  input  logic [3:0] dcc_bank,
  input  logic [4:0] cmp_trim,
  input  logic       cmp_trim_half
);

  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_STATUS   = 4'h1;
  localparam logic [3:0] ADDR_FLAGS    = 4'h2;
  localparam logic [3:0] ADDR_DLL      = 4'h3;
  localparam logic [3:0] ADDR_DCC      = 4'h4;
  localparam logic [3:0] ADDR_TRIM     = 4'h5;
  localparam logic [3:0] ADDR_STAGE_LO = 4'h6;
  localparam logic [3:0] ADDR_STAGE_HI = 4'h7;
  localparam logic [3:0] ADDR_COMMIT   = 4'h8;

  // reset presets, P3 down to P0
  localparam logic [11:0] RESET_PRE   = {3'd0,  3'd3,  3'd0,  3'd0};
  localparam logic [23:0] RESET_MAIN = {6'd22, 6'd21, 6'd26, 6'd32};
  localparam logic [15:0] RESET_POST = {4'd10, 4'd8,  4'd6,  4'd0};

  logic [1:0]      preset;
  logic            refused;
  logic [2:0]      stage_pre;
  logic [5:0]      stage_main;
  logic [3:0]      stage_post;
  logic [3:0][2:0] preset_pre;
  logic [3:0][5:0] preset_main;
  logic [3:0][3:0] preset_post;
  logic [6:0]      stage_total;
  logic            accepted;
  logic [1:0]      shown;

  // write decode
  assign stage_total = 7'(stage_pre) + 7'(stage_main) + 7'(stage_post);

  always_comb
    case (reg_addr)
      ADDR_CTRL, ADDR_STAGE_LO, ADDR_STAGE_HI: accepted = 1'b1;
      ADDR_COMMIT:                             accepted = stage_total == 7'd32;
      default:                                 accepted = 1'b0;
    endcase

  // control and staging
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      train        <= 1'b0;
      idle_request <= 1'b0;
      prbs_on      <= 1'b0;
      prbs15       <= 1'b0;
      preset       <= 2'd2;
      refused      <= 1'b0;
      stage_pre    <= '0;
      stage_main   <= '0;
      stage_post   <= '0;
    end else begin
      train <= reg_we && reg_addr == ADDR_CTRL && reg_wdata[0];

      if (reg_we) refused <= !accepted;

      if (reg_we && reg_addr == ADDR_CTRL) begin
        idle_request <= reg_wdata[1];
        prbs_on      <= reg_wdata[2];
        prbs15       <= reg_wdata[3];
        preset       <= reg_wdata[5:4];
      end

      if (reg_we && reg_addr == ADDR_STAGE_LO) begin
        stage_pre  <= reg_wdata[2:0];
        stage_post <= reg_wdata[6:3];
      end

      if (reg_we && reg_addr == ADDR_STAGE_HI)
        stage_main <= reg_wdata[5:0];
    end

  // presets
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      preset_pre  <= RESET_PRE;
      preset_main <= RESET_MAIN;
      preset_post <= RESET_POST;
    end else if (reg_we && reg_addr == ADDR_COMMIT && accepted) begin
      preset_pre[reg_wdata[1:0]]  <= stage_pre;
      preset_main[reg_wdata[1:0]] <= stage_main;
      preset_post[reg_wdata[1:0]] <= stage_post;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      target_pre  <= 3'd3;
      target_main <= 6'd21;
      target_post <= 4'd8;
    end else begin
      target_pre  <= preset_pre[preset];
      target_main <= preset_main[preset];
      target_post <= preset_post[preset];
    end

  // read-back
  assign shown = reg_addr[2:1];

  always_comb
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {2'b00, preset, prbs15, prbs_on, idle_request, 1'b0};
      ADDR_STATUS:   reg_rdata = {dcc_bank, refused, training, idle, ready};
      ADDR_FLAGS:    reg_rdata = {2'b00, flags};
      ADDR_DLL:      reg_rdata = {1'b0, dll_half, dll_code};
      ADDR_DCC:      reg_rdata = {2'b00, dcc_half, dcc_code};
      ADDR_TRIM:     reg_rdata = {2'b00, cmp_trim_half, cmp_trim};
      ADDR_STAGE_LO: reg_rdata = {1'b0, stage_post, stage_pre};
      ADDR_STAGE_HI: reg_rdata = {2'b00, stage_main};
      4'h8, 4'hA, 4'hC, 4'hE:
                     reg_rdata = {1'b0, preset_post[shown], preset_pre[shown]};
      4'h9, 4'hB, 4'hD, 4'hF:
                     reg_rdata = {2'b00, preset_main[shown]};
      // an unknown address in simulation reads zero rather than x
      default:       reg_rdata = 8'h00;
    endcase

endmodule
