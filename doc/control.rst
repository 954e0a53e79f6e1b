Control logic and loop interface
================================

``dewtap_ctrl`` is the lane's logic. It divides clk250 by two for the 125 MHz word clock, feeds
the 16:8 stage, holds the presets and runs the training sequence that trims the comparator, locks
the delay line and calibrates the mux clock's duty cycle. The analog loops are read through one
StrongARM comparator, and this page fixes the conventions that the logic, the loop blocks, the
model and the benches share.

Ports
-----

============================================  =====  ==========================================
Port                                          Dir    Meaning
============================================  =====  ==========================================
clk250, rst_n                                 in     serializer clock; reset, asserted low, asynchronous
word_clk                                      out    125 MHz word clock for the ASIC (clk250 / 2)
tx_data[15:0]                                 in     data word on word_clk, bit 0 sent first
reg_addr[3:0], reg_wdata[7:0], reg_we         in     register port on word_clk
reg_rdata[7:0]                                out    register read data, combinational from reg_addr
ser_data[7:0]                                 out    16:8 stage on clk250, low byte of a word first
cmp_q                                         in     comparator decision, through a two-flop synchroniser
cmp_clk                                       out    comparator strobe, one word_clk cycle high
cmp_sel                                       out    0 selects the delay loop, 1 the duty loop
cmp_zero                                      out    1 shorts the comparator inputs for the offset trim
chop                                          out    chop phase of the decision being taken
cmp_trim[4:0]                                 out    comparator offset trim, two's complement
dll_code[5:0], dll_half                       out    tuning DAC code and its half step
dcc_code[4:0], dcc_half                       out    duty corrector code and its half step
seg_pre[2:0], seg_main[5:0], seg_post[3:0]    out    driver segment units of the loaded preset
ready, idle, flags[5:0]                       out    trained, idle, and the flags below
============================================  =====  ==========================================

Bit k of ``ser_data`` drives the kit output flip-flop k, and bit k of a byte is sent before bit
k + 1, so word bit 0 reaches the pad first.

Decision polarity
-----------------

Both loops are wired so that, in chop phase 0, a decision of 1 asks for a higher code. A higher
``dll_code`` gives more delay, and a higher ``dcc_code`` gives a longer high time of the mux clock.
In chop phase 1 the analog path is swapped once (the multiplier's replica port in the delay loop,
the sensed pair in ``cmp_mux`` for the duty loop), so a decision of 1 asks for a lower code, and
the logic inverts it. With ``cmp_zero`` asserted a decision of 1 means that the comparator's
offset is positive, and a higher ``cmp_trim`` lowers that offset.

The comparator input as the model sees it is therefore

    v(code, phase) = (-1)^phase s(code) + v_path + v_cmp(trim)

where s(code) falls through zero at the loop's balance, v_path is the multiplier's or the
sense's own offset, which the chop does not swap, and v_cmp(trim) = v_os - trim x step is the
comparator's. The decision is 1 when v is positive.

Registers
---------

========  ============  ======  ===========================================================
Address   Name          Access  Fields
========  ============  ======  ===========================================================
0x0       CTRL          rw      [0] train (write 1 to start a cold training), [1] idle,
                                [2] PRBS on, [3] PRBS15 (0 gives PRBS7), [5:4] preset
0x1       STATUS        ro      [0] ready, [1] idle, [2] training, [3] last write refused,
                                [7:4] sequencer state
0x2       FLAGS         ro      flags[5:0]
0x3       DLL           ro      [5:0] dll_code, [6] dll_half
0x4       DCC           ro      [4:0] dcc_code, [5] dcc_half
0x5       TRIM          ro      [4:0] cmp_trim
0x6       STAGE_LO      rw      [2:0] pre units, [6:3] post units
0x7       STAGE_HI      rw      [5:0] main units
0x8       COMMIT        w       [1:0] preset that takes the staged units
0x8-0xF   PRESETn       r       0x8 + 2n: {post, pre} of preset n as in STAGE_LO,
                                0x9 + 2n: main units of preset n
========  ============  ======  ===========================================================

A write to COMMIT copies STAGE_LO and STAGE_HI into the named preset only when pre + main + post
is 32 units. Otherwise the preset keeps its old value and STATUS[3] is set. A write to an address
that is read-only or names no register is refused in the same way. STATUS[3] clears on the next
accepted write.

Presets after reset (pre/main/post units): P0 0/32/0, P1 0/26/6, P2 3/21/8, P3 0/22/10. CTRL
selects P2 after reset.

Flags
-----

====  ==================================================================
Bit   Meaning
====  ==================================================================
0     delay loop time-out (a phase with no reversal in time)
1     delay loop rail (a phase code at 0 or 63)
2     duty loop time-out
3     duty loop rail (a phase code at 0 or 31)
4     preset load time-out
5     comparator trim at its rail (-16 or +15)
====  ==================================================================

``ready`` is asserted only when training has ended with every flag clear.

Sequence
--------

Training loads the selected preset, trims the comparator with ``cmp_zero`` asserted, locks the
delay loop and then calibrates the duty loop. Each loop searches once in each chop phase by
successive approximation, then runs one tracker per phase on alternate decisions. Each phase's
average of 16 decisions starts at its tracker's first reversal, and a phase with no reversal
within its time-out sets the loop's time-out flag. The held code is the mean of the two phase
averages, applied in half steps. A decision is taken after a settling wait that starts when the
code or chop phase changes (150 ns in the delay loop, 100 ns in the duty loop and the trim), and
is paired with the chop phase that was applied at its strobe, two word_clk cycles before it
leaves the synchroniser.

Idle stops data (``ser_data`` holds zero) and keeps every code. Leaving idle re-tracks both loops
from their held codes without a search, under the same reversal rule, and asserts ``ready``
again.
