`timescale 1ns / 1ps
// Training sequencer: preset load, comparator trim, delay lock, duty calibration, idle and
// re-track. Every step runs to its end so that all flags of a failed training can be read, and
// the driver units always walk toward the selected preset, so a preset change in idle is loaded.
// In cold training a duty search that ends within three codes of a rail steps the corrector's
// offset bank one code toward the balance and searches again, at most four times, until a search
// ends clear of the rails or the bank runs out. The duty loop then tracks as usual.

module dewtap_sequencer #(
  parameter int PRESET_TIMEOUT_CYCLES = 64
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       train,
  input  logic       idle_request,
  input  logic [2:0] target_pre,
  input  logic [5:0] target_main,
  input  logic [3:0] target_post,
  input  logic       trim_busy,
  input  logic       dll_busy,
  input  logic       dcc_busy,
  input  logic       dcc_searched,
  input  logic       dcc_search_high,
  input  logic       dcc_search_low,
  input  logic       loop_timed_out,

  output logic       trim_start,
  output logic       dll_start,
  output logic       dcc_start,
  output logic       search,
  output logic       cmp_sel,
  output logic [2:0] seg_pre,
  output logic [5:0] seg_main,
  output logic [3:0] seg_post,
  output logic [3:0] dcc_bank,
  output logic       preset_timed_out,
  output logic [3:0] state,
  output logic       ready,
  output logic       idle,
  output logic       training
);

  typedef enum logic [3:0] {
    WAIT   = 4'd0,
    PRESET = 4'd1,
    TRIM   = 4'd2,
    DLL    = 4'd3,
    DCC    = 4'd4,
    RUN    = 4'd5,
    IDLE   = 4'd6
  } step_t;

  localparam int TIMER_WIDTH = $clog2(PRESET_TIMEOUT_CYCLES);
  localparam logic [3:0] BANK_RESET    = 4'd4;
  localparam logic [3:0] BANK_LAST     = 4'd15;
  localparam logic [2:0] RESEARCH_LAST = 3'd4;
  localparam logic [TIMER_WIDTH-1:0] TIMER_LAST = TIMER_WIDTH'(PRESET_TIMEOUT_CYCLES - 1);

  step_t                  step;
  step_t                  step_next;
  logic                   trim_launch, dll_launch, dcc_launch, search_next;
  logic                   cold;          // searches run in this training
  logic                   trained;       // a cold training has ended since reset
  logic [TIMER_WIDTH-1:0] timer;
  logic                   loaded;
  logic                   give_pre, give_main, give_post;
  logic                   take_pre, take_main, take_post;
  logic                   bank_down, bank_up;
  logic [2:0]             researches;    // bank steps in this cold training

  assign state    = step;
  // The rail flags are status. A phase whose balance lies beyond a rail never reverses and
  // sets its loop's time-out, so only the time-outs hold ready low.
  assign ready    = step == RUN && !loop_timed_out && !preset_timed_out;
  assign training = step == PRESET || step == TRIM || step == DLL || step == DCC;

  // A search that ends near full scale leaves the balance near or above the top of the fine
  // range, and a lower bank code moves the balance down. One that ends near zero asks for a
  // higher bank code. After four steps the loop tracks from wherever its last search ended.
  assign bank_down = dcc_search_high && !dcc_search_low && dcc_bank != '0 && researches != RESEARCH_LAST;
  assign bank_up   = dcc_search_low && !dcc_search_high && dcc_bank != BANK_LAST
                     && researches != RESEARCH_LAST;

  // step order
  always_comb begin
    step_next   = step;
    trim_launch = 1'b0;
    dll_launch  = 1'b0;
    dcc_launch  = 1'b0;
    search_next = cold;

    case (step)
      WAIT, RUN:
        if (train)             step_next = PRESET;
        else if (idle_request) step_next = IDLE;

      // loaded is registered behind the registered target, so it counts from the second cycle
      PRESET:
        if ((loaded && timer != '0) || timer == TIMER_LAST) begin
          step_next   = TRIM;
          trim_launch = 1'b1;
        end

      TRIM:
        if (!trim_start && !trim_busy) begin
          step_next   = DLL;
          dll_launch  = 1'b1;
          search_next = 1'b1;
        end

      DLL:
        if (!dll_start && !dll_busy) begin
          step_next  = DCC;
          dcc_launch = 1'b1;
        end

      DCC:
        if (!dcc_start && !dcc_busy)
          step_next = RUN;
        else if (!dcc_start && cold && dcc_searched && (bank_down || bank_up))
          dcc_launch = 1'b1;

      IDLE:
        if (train)
          step_next = PRESET;
        else if (!idle_request && trained) begin
          step_next   = DLL;
          dll_launch  = 1'b1;
          search_next = 1'b0;
        end else if (!idle_request)
          step_next = WAIT;

      default:
        step_next = WAIT;
    endcase
  end

  // Starts are registered to keep the paths into the loops short, so each step waits one
  // cycle for its loop's busy.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step             <= WAIT;
      trim_start       <= 1'b0;
      dll_start        <= 1'b0;
      dcc_start        <= 1'b0;
      search           <= 1'b0;
      cold             <= 1'b0;
      trained          <= 1'b0;
      timer            <= '0;
      preset_timed_out <= 1'b0;
      cmp_sel          <= 1'b0;
      idle             <= 1'b0;
      dcc_bank         <= BANK_RESET;
      researches       <= '0;
    end else begin
      step       <= step_next;
      trim_start <= trim_launch;
      dll_start  <= dll_launch;
      dcc_start  <= dcc_launch;
      search     <= search_next;
      cmp_sel    <= step_next == DCC;
      idle       <= step_next == IDLE;

      if (step_next == PRESET && step != PRESET) begin
        cold             <= 1'b1;
        timer            <= '0;
        preset_timed_out <= 1'b0;
      end else if (step == PRESET) begin
        timer <= timer + 1'b1;
        if (!loaded && timer == TIMER_LAST) preset_timed_out <= 1'b1;
      end

      // bank from its reset code at each cold duty search, then a step for each search again
      if (dcc_launch && step == DLL && cold) begin
        dcc_bank   <= BANK_RESET;
        researches <= '0;
      end else if (dcc_launch && step == DCC) begin
        researches <= researches + 1'b1;
        if (bank_down)    dcc_bank <= dcc_bank - 1'b1;
        else if (bank_up) dcc_bank <= dcc_bank + 1'b1;
      end

      if (step == IDLE && step_next == DLL) cold <= 1'b0;
      if (step == DCC && step_next == RUN)  trained <= 1'b1;
    end

  // Driver units move one at a time from a segment above its target to one below, so the
  // driver's total stays at 32 units on every cycle of a preset change.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) loaded <= 1'b1;
    else        loaded <= {seg_pre, seg_main, seg_post} == {target_pre, target_main, target_post};

  always_comb begin
    give_pre  = seg_pre > target_pre;
    give_main = !give_pre && seg_main > target_main;
    give_post = !give_pre && !give_main && seg_post > target_post;
    take_pre  = seg_pre < target_pre;
    take_main = !take_pre && seg_main < target_main;
    take_post = !take_pre && !take_main && seg_post < target_post;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      seg_pre  <= 3'd3;
      seg_main <= 6'd21;
      seg_post <= 4'd8;
    end else if ((give_pre || give_main || give_post) && (take_pre || take_main || take_post)) begin
      seg_pre  <= seg_pre  + 3'(take_pre)  - 3'(give_pre);
      seg_main <= seg_main + 6'(take_main) - 6'(give_main);
      seg_post <= seg_post + 4'(take_post) - 4'(give_post);
    end

endmodule
