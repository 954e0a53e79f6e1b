Control logic and loop interface
================================

``dewtap_ctrl`` is the lane's logic. It divides clk250 by two for the 125 MHz word clock, feeds
the 16:8 stage, holds the presets and runs the training sequence that trims the comparator, locks
the delay line and calibrates the mux clock's duty cycle. The analog loops are read through one
StrongARM comparator, and this page fixes the conventions that the logic, the loop blocks, the
model and the benches share.

The RTL is in ``rtl/``, one module a file: ``dewtap_ctrl`` (top), ``dewtap_sequencer``,
``dewtap_loop`` (instantiated for the delay and the duty loop), ``dewtap_trim``,
``dewtap_prbs``, ``dewtap_ser16to8``, ``dewtap_regs`` and ``dewtap_sync2``. ``make rtl`` runs a
short smoke test in Icarus and then synthesises the RTL for sky130hd with Yosys, writing
``build/rtl/dewtap_ctrl.v`` and its cell count.

Ports
-----

============================================  =====  ==========================================
Port                                          Dir    Meaning
============================================  =====  ==========================================
clk250, rst_n                                 in     serializer clock, rising at the lane's pins with clk500 and clk1g; reset, asserted low, asynchronous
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
cmp_trim_half                                 out    comparator offset trim half step
dll_code[5:0], dll_half                       out    tuning DAC code and its half step
dcc_code[4:0], dcc_half                       out    duty corrector code and its half step
dcc_bank[3:0]                                 out    duty corrector offset bank, 1 + 6 x dcc_bank held units
seg_pre[2:0], seg_main[5:0], seg_post[3:0]    out    driver segment units of the loaded preset
ready, idle, flags[5:0]                       out    trained, idle, and the flags below
============================================  =====  ==========================================

Bit k of ``ser_data`` drives the kit output flip-flop k, and bit k of a byte is sent before bit
k + 1, so word bit 0 reaches the pad first.

Every output comes straight from a flip-flop except ``reg_rdata``, ``ready``, ``cmp_clk`` and
``chop``. The last two are ORs of flops of which only one can be high, so they cannot glitch.

Clocks and reset
----------------

A flip-flop on clk250 toggles to make ``word_clk``, and the rest of the logic runs on its rising
edge. The 16:8 stage takes the low byte of a word on the clk250 edge half a word period after the
word changes, and the high byte on the next rising ``word_clk`` edge, before the word changes
again. A word written into the data register at a rising ``word_clk`` edge therefore leaves
``ser_data`` as its low byte 4 ns later and as its high byte 8 ns later. The byte select has its
own flop, so ``word_clk`` is never used as data.

No divider or aligner sits in the lane's analog clock path. The 8:4 mux captures on clk250, the
4:2 mux on clk500 and the CML mux on clk1g (through the duty corrector and the CML clock buffer),
each from its own pin of ``dewtap_tx``. The rising edges of the three clocks must therefore reach
those pins together, as the lane bench drives them: each clock is a pulse from 0 to the supply
with 50 ps edges behind 50 ohm, and all three start their rise at the same instant. No run with
skew between the three clocks has been made. With them aligned, the lanes into the CML mux cross
at least 368 ps from its capture edge at every corner (note on the CML mux's capture edge,
``benches/blocks/cml_mux_handoff.py`` on the schematic with estimated wire loads, nominal), which
is the margin at zero skew and not a measured skew tolerance.

Reset is asserted asynchronously in both domains and released through a two-flop synchroniser in
each. Every output has a known value as soon as ``rst_n`` is low, in Icarus too. While reset is
asserted ``word_clk`` is held low, and it starts on the second clk250 edge after ``rst_n`` rises.
A bench must therefore not count ``word_clk`` edges during reset.

=====================================  ===========================
Output                                 Value in reset
=====================================  ===========================
dll_code, dll_half                     32, 0 (mid scale)
dcc_code, dcc_half                     16, 0 (mid scale)
dcc_bank                               4 (25 held units)
cmp_trim, cmp_trim_half                0
seg_pre, seg_main, seg_post            3, 21, 8 (preset P2)
every other output                     0
=====================================  ===========================

Data
----

Each ``word_clk`` cycle the data register takes ``tx_data``, or the next PRBS word when CTRL[2]
is set, or zero while the logic is idle. The PRBS generator makes 16 bits a cycle, first bit in
word bit 0, exactly as ``dewtap.prbs.prbs7()`` and ``prbs15()``: seed all ones, and every output
bit is the new feedback bit. It restarts from the seed whenever PRBS is switched on, when PRBS7
and PRBS15 are swapped, and when the logic leaves idle. The first PRBS7 bytes are 0x40, 0x30,
0x14, 0x4F. The first PRBS15 byte is zero, because the sequence begins with 14 zeros, and the
next are 0x40, 0x00, 0x30.

Decision polarity
-----------------

Both loops are wired so that, in chop phase 0, a decision of 1 asks for a higher code. A higher
``dll_code`` gives more delay, and a higher ``dcc_code`` gives a longer high time of the mux clock.
In chop phase 1 the analog path is swapped once (the multiplier's replica port in the delay loop,
the sensed pair in ``cmp_mux`` for the duty loop), so a decision of 1 asks for a lower code, and
the logic inverts it. With ``cmp_zero`` asserted a decision of 1 means that the comparator's
offset is positive, and a higher ``cmp_trim`` lowers that offset. ``cmp_trim_half`` lowers it by
half a trim step more.

The comparator input as the model sees it is therefore

    v(code, phase) = (-1)^phase s(code) + v_path + v_cmp(trim, half)

    v_cmp(trim, half) = v_os - trim x step - half x half_step

where s(code) falls through zero at the loop's balance, v_path is the multiplier's or the
sense's own offset, which the chop does not swap, and v_cmp is the comparator's. The half step
is one trim unit where a code step moves two, so it lies close to step / 2. The decision is 1
when v is positive.

Registers
---------

========  ============  ======  ===========================================================
Address   Name          Access  Fields
========  ============  ======  ===========================================================
0x0       CTRL          rw      [0] train (write 1 to start a cold training), [1] idle,
                                [2] PRBS on, [3] PRBS15 (0 gives PRBS7), [5:4] preset
0x1       STATUS        ro      [0] ready, [1] idle, [2] training, [3] last write refused,
                                [7:4] dcc_bank
0x2       FLAGS         ro      flags[5:0]
0x3       DLL           ro      [5:0] dll_code, [6] dll_half
0x4       DCC           ro      [4:0] dcc_code, [5] dcc_half
0x5       TRIM          ro      [4:0] cmp_trim, [5] cmp_trim_half
0x6       STAGE_LO      rw      [2:0] pre units, [6:3] post units
0x7       STAGE_HI      rw      [5:0] main units
0x8       COMMIT        w       [1:0] preset that takes the staged units
0x8-0xF   PRESETn       r       0x8 + 2n: {post, pre} of preset n as in STAGE_LO,
                                0x9 + 2n: main units of preset n
========  ============  ======  ===========================================================

A write to COMMIT copies STAGE_LO and STAGE_HI into the named preset only when pre + main + post
is 32 units. Otherwise the preset keeps its old value and STATUS[3] is set. A write to an address
that is read-only or names no register is refused in the same way. STATUS[3] clears on the next
accepted write. Every write is stored at the rising ``word_clk`` edge that samples ``reg_we``, so
a read in the following cycle sees it.

Presets after reset (pre/main/post units): P0 0/32/0, P1 0/26/6, P2 3/21/8, P3 0/22/10. CTRL
selects P2 after reset.

CTRL[0] reads as 0. A train write starts a cold training from any state except training itself,
where it is ignored. Training does not start by itself after reset.

STATUS reads 0x40 after reset, because the bank starts at code 4. The sequencer's states below
have no register field of their own. Software tells them apart by STATUS[2:0] and FLAGS, for
example RUN after a failed training reads ``ready`` low with a time-out flag set.

=====  ========  ==============================================================
State  Name      Meaning
=====  ========  ==============================================================
0      WAIT      after reset, no training yet
1      PRESET    driver units walking to the selected preset
2      TRIM      comparator offset trim, ``cmp_zero`` asserted
3      DLL       delay loop search and tracking, or re-tracking after idle
4      DCC       duty loop search and tracking, or re-tracking after idle
5      RUN       training ended, ``ready`` unless a time-out flag is set
6      IDLE      data stopped, every code held
=====  ========  ==============================================================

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
5     comparator trim at its rail (-16, or +15 with the half step)
====  ==================================================================

``ready`` is asserted when training has ended and every loop holds its mean. Only the time-out
flags (bits 0, 2 and 4) hold it low. The rail flags are status, because a tracker that dithers
between full scale and the code below it has still found its balance (a duty balance at 30.7
holds 30.5 with flag 3 set and ``ready`` high). A phase whose balance lies beyond a rail never
reverses, so it sets the loop's time-out flag as well. The trim rail alone does not hold
``ready`` low either, because the chop still cancels whatever offset the trim leaves, and a
comparator so far off that the loops cannot lock times them out.

Sequence
--------

Training loads the selected preset, trims the comparator with ``cmp_zero`` asserted, locks the
delay loop and then calibrates the duty loop. Every step runs to its end even when an earlier one
has set a flag, so that all flags of a failed training can be read, and the sequencer then rests
in RUN with ``ready`` low.

The driver units always walk toward the selected preset, one unit a ``word_clk`` cycle from a
segment above its target to one below. The driver's total stays at 32 units on every cycle, and
a preset change in idle, or a COMMIT to the selected preset, is loaded without a training. The
PRESET step waits for the walk to end, and sets flag 4 if it has not ended after 64 cycles.

The trim is a six-decision successive-approximation search from a trim of zero. Five decisions
find the code, sign bit first, and the sixth tries the half step on top of the code found, so
the half step is searched like a sixth bit below the code. Each trial waits for its decision
before the next, because the next trial depends on it. The search ends on the highest trim
whose decision is still 1, so the offset left is positive and at most half a trim step (0.25 mV
at a 0.5 mV step). For example, 4.5 mV of offset at a 0.5 mV step ends on trim 8 with the half
step set, which leaves 0.25 mV. The search always ends after its six decisions, so it has no
time-out, and its result is held through idle and the return from idle until the next cold
training.

Each loop searches once in each chop phase by successive approximation (six decisions for the
delay loop, five for the duty loop) and then runs one tracker per phase. The two searches are
interleaved decision by decision, exactly like the trackers, so every decision changes the chop
phase and each phase keeps its own code throughout. A tracker steps its code by one toward its
decision, saturating at 0 and full scale. Each phase's average of 16 decisions starts at its
tracker's first reversal, that is the first tracker decision unlike the one before it, and takes
the codes at which those 16 decisions were taken. The held code is the mean of the two phase
averages, rounded to the nearest half step and applied as code plus half bit. For example, two
trackers that dither between 28 and 29 hold 28 with the half bit set, whether the balance is at
28.05 or at 28.95.

A phase with no reversal within the loop's time-out sets the loop's time-out flag, and its
current code then stands in for its average. The time-out is counted in ``word_clk`` cycles from
the start of the loop, search included. A phase code that reaches 0 or full scale, either as a
search result or as a tracker step, sets the loop's rail flag.

Idle stops data (``ser_data`` holds zero within a few clk250 cycles), stops the strobes and keeps
every code. Leaving idle re-tracks both loops, the delay loop first, from their held codes
without a search, under the same reversal rule and time-outs, and asserts ``ready`` again. Both
trackers start at the held code without its half bit. The preset and trim flags are kept from
the cold training, and the loop flags are found afresh. An idle request during training takes
effect when training ends, and leaving an idle entered before any training returns to WAIT.

Offset bank
-----------

The duty corrector's rising edge carries a held bank of 1 + 6 x ``dcc_bank`` units beside its
fine code, up to 49 units at code 8. Codes 9 to 15 hold the units of code 8. The bank's units are
the fine code's own, so one bank code moves the duty balance by about 6 fine codes at every
corner, and more bank units delay the rising edge, which moves the balance up. The bank lets the
31 fine steps be centred on the balance whatever the corrector's own shift, without a change to
the fine step or its range. The reset code 4 (25 units) leaves 4 codes below it, about 24 fine
steps toward a longer high time, and the four re-searches below reach code 8, 24 steps the other
way.

The bank is chosen in cold training only. The duty loop's first search starts with the bank at
code 4. When both phases' searches have ended and one of them ended at code 28 or above, the
balance lies within three codes of the top of the fine range or beyond it, so the sequencer
lowers the bank code by one and both phases search again from mid scale. A search that ended at
code 3 or below raises the bank code by one in the same way. This repeats until no search ends
within three codes of a rail, the bank has reached code 0 or 15, or four re-searches have been
made, and the loop then tracks as usual under its reversal rule and time-out. A balance still
out of reach then never reverses and times out. When one phase ends near 0 and the other near 31
the bank cannot help either, so it stays where it is. Every new search restarts the loop's
time-out.

A balance three codes inside a rail is moved because the return from idle re-tracks without a
search. For example, a duty balance of 29.0 at bank 4 ends its searches at 29, so the bank steps
to 3 and the balance reads 23.0. A drift of two codes in idle then leaves it at 25.0, which the
trackers follow. Had the bank stayed at 4, the same drift would have put the balance at 31.0 and
the return would have timed out.

A duty balance of 47.4 codes at bank 4 ends its searches at 31 at banks 4, 3 and 2 and at 29 at
bank 1. At bank 0 it reads 23.4, and the loop tracks there after four re-searches. A balance
that still lies above 30 after the fourth (for example 54.3 at bank 4, 30.3 at bank 0) is held
as a dither between 30 and 31 with the rail flag set and ``ready`` high.

Tracking never moves the bank, so a dither between 30 and 31 leaves it alone. The bank is held
through idle and the return from idle, and it reads in STATUS[7:4].

Decision timing
---------------

A decision is taken after a settling wait that starts when the code or chop phase changes. The
table counts ``word_clk`` edges from the edge that applies a code, with S the loop's settling
wait in cycles.

=========  ====================================================================
Edge       Event
=========  ====================================================================
0          code and ``chop`` applied (``cmp_zero`` with the first trim trial, ``cmp_sel``
           one cycle before the first duty code)
S          ``cmp_clk`` rises, and the comparator decides on the applied code and phase
S + 1      ``cmp_clk`` falls and the next phase's code and ``chop`` are applied
           (in the trim, the next trial waits for the decision)
S + 1      first synchroniser flop takes ``cmp_q``
S + 2      decision leaves the synchroniser, paired with the phase applied at edge S
S + 3      the phase's code is updated
=========  ====================================================================

``cmp_q`` must therefore have settled within one ``word_clk`` period of the rising edge of
``cmp_clk``. A loop decision takes S + 1 cycles and a trim decision S + 4.

Parameters
----------

=========================  =======  ===================================================
Parameter                  Default  Meaning
=========================  =======  ===================================================
TRIM_SETTLE_CYCLES         13       trim settling wait (104 ns)
DLL_SETTLE_CYCLES          19       delay loop settling wait (152 ns)
DCC_SETTLE_CYCLES          13       duty loop settling wait (104 ns)
DLL_TIMEOUT_CYCLES         960      delay loop time-out, 48 decisions
DCC_TIMEOUT_CYCLES         672      duty loop time-out, 48 decisions
PRESET_TIMEOUT_CYCLES      64       preset walk time-out
=========================  =======  ===================================================

The time-outs leave room for a tracker to slew about 17 codes after a cold search, or about 23
codes in a re-track, before it has to reverse.

Training time
-------------

At the default parameters a cold training with each tracker reversing at its second decision
takes the cycles below, counted from the edge that enters PRESET. Every tracker decision before
the first reversal adds one decision of its loop, and every unit that the preset walk moves adds
one cycle.

=======  ===============  ========  =========================================
Step     Decisions        Cycles    Note
=======  ===============  ========  =========================================
PRESET   none             2         P2 already loaded after reset
TRIM     6                104       6 x (13 + 4), plus 2 to start and end
DLL      2 x (6 + 17)     926       46 x (19 + 1), plus 6 to start and end
DCC      2 x (5 + 17)     622       44 x (13 + 1), plus 6 to start and end
total                     1654      13.23 us at 125 MHz
=======  ===============  ========  =========================================

The smoke test in ``rtl/smoke``, whose comparator follows the straight-line model above with
instant settling, measures 13.24 us for its cold training.

Each bank step adds a search in each phase, 10 duty decisions and a cycle or two to restart,
about 144 cycles (1.15 us). The logic bench, run on the tree of commit 43a2618 on its own plant,
measured 14.40 us for a cold training with one bank step (case duty_balance_31.6), 16.70 us with
three (duty_bank_low) and 17.85 us with the most the sequencer makes, four (duty_bank_high and
the two cases with the corrector's shift at 3 sigma).

A return from idle without drift starts both trackers half a step or more from their phase
balances, so one tracker of each loop needs a decision more before it reverses. The same run's
cold_training case measured 9.36 us for that return, from the write that leaves idle to
``ready``. The smoke test's own return takes 13.26 us, because its balances drift by 7.7 and
4.7 codes during idle.

Place and route
---------------

``make flow`` runs the stock OpenROAD flow (ORFS at ``$FLOW_HOME``) on ``dewtap_ctrl`` for
sky130hd into ``build/flow/``, on two cores, and prints the figures that the flow bench reads
from its reports. The configuration is in ``flow/``. Synthesis reads the RTL with Yosys's
``read_slang`` (``SYNTH_HDL_FRONTEND = slang``), from the same source list as ``make rtl``. The
core is sized for 40 % utilisation and placed at a density of 0.6. The flow bench
(``benches/flow.py``, bench ``flow`` in ``signoff/lane.toml``) runs the same script in its own
run folder.

The flow repairs and reports timing at two Liberty corners, which bound the lane's supply of
1.8 V +/-5 % from -40 to 100 C. Hold is repaired with a margin of 0.1 ns
(``HOLD_SLACK_MARGIN``).

======  ===============================  ==========================================
Corner  Liberty                          Use
======  ===============================  ==========================================
slow    sky130_fd_sc_hd__ss_100C_1v60    setup, at 1.60 V, below the lane's 1.71 V
fast    sky130_fd_sc_hd__ff_n40C_1v95    hold, at 1.95 V, above the lane's 1.89 V
======  ===============================  ==========================================

The SDC (``flow/constraint.sdc``) declares the clocks below, with 0.1 ns of setup and 0.05 ns of
hold uncertainty, and a derate of 5 % early and late (``set_timing_derate -early 0.95`` and
``-late 1.05``) on cell and net delays, so every slack that the flow reports includes it.

==========  ========  =================================================================
Clock       Period    Definition
==========  ========  =================================================================
clk250      4.0 ns    on the clk250 port
word_clk    8.0 ns    generated from clk250, divided by two, on the divider flop's Q
==========  ========  =================================================================

Until the clock tree is built the clocks are ideal. After it, a hook (``flow/post_cts.tcl``)
sources the SDC again with the tree built, so the clocks are propagated for the repair and for
every later step. The port budgets count from each clock's mean arrival at its registers, which
is where the ASIC's copy of ``word_clk`` and the kit's output flip-flops sit in time.

=============================================  ========  ===================================
Ports                                          Clock     Budget outside the logic
=============================================  ========  ===================================
tx_data, reg_addr, reg_wdata, reg_we           word_clk  input delay 2.0 ns, at least 0.5 ns
cmp_q, rst_n                                   none      2.0 ns to the synchroniser's first
                                                         stage, no hold check
ser_data                                       clk250    output delay 1.0 ns, at least 0
word_clk                                       none      none, it is the ASIC's clock
every other output                             word_clk  output delay 2.0 ns, at least 0
=============================================  ========  ===================================

``cmp_q`` and ``rst_n`` are asynchronous and each enters a two-flop synchroniser, so only the
bound on the wire to its first stage is kept (``set_max_delay -ignore_clock_latency``).

The low byte's hand-off from the word registers to the 16:8 stage is the path that needed work.
The word clock reaches its registers through the divider and a tree of 493 sinks, about 2.9 ns
after clk250 at the slow corner, while the stage's output flops sit on clk250's own short tree.
The divider is therefore a ``dfrtp_4``, the ``word_clk`` pin is placed beside clk250, and the
hook delays the clk250 branch to the eight output flops with ``clkdlybuf4s50_1`` stages until
the hand-off has 1.0 ns of setup slack. The design note "Word clock hand-off in the stock flow"
has the figures before and after.

With both corners in one session, OpenSTA takes the word clock's latency up to the divider from
the slow corner at the fast one too, so the stock final report misses hold at the register read
port where the layout does not. The flow therefore ends with a timing run of the finished
layout (database, SDC and extracted SPEF) for each corner alone (``flow/sta.tcl``), as sign-off
does. The bench takes its slacks from those runs and prints the stock session's figures beside
them.

The figures below are from the run of commit 60abf09 by ``signoff sim signoff/lane.toml flow
--corner tt_025C_1v80``, on the layout extracted by the flow's OpenRCX. The corner of the
command does not enter the flow.

=====================================  ==========================
Figure                                 Run of 60abf09
=====================================  ==========================
router violations after routing        0
setup slack, slow / fast               0.238 / 1.795 ns
hold slack, slow / fast                0.349 / 0.135 ns
stock session, setup / hold            -0.069 / -0.154 ns
period of clk250 / word_clk            4.00 / 8.00 ns
derate, early and late                 5 %
cells after synthesis                  2201, 24305 um2
cells placed (no taps or fill)         2402, 27659 um2
die                                    248.5 x 248.5 um
wall time / CPU time                   15 min 17 s / 1608 s
=====================================  ==========================

The worst setup path at the slow corner runs inside the delay loop's tracker (``late`` into
``held``), and the worst hold path at the fast corner is a data register's removal check against
the word clock's reset synchroniser. The hand-off itself has 1.48 ns of setup slack at the slow
corner and 0.30 ns of hold slack at the fast one.

.. figure:: plots/logic_routed.png

   The routed logic, met1 to met5. The picture is generated by ``make flow-png`` from the flow's
   GDS.

Wake
----

At power-up the supply ramps from zero, the bias starts, and the ASIC holds ``rst_n`` low until
its own power-good. We take that power-good as supply good, the moment the supply reaches its
value, so reset is released at supply good. Training does not start by itself, so the ASIC then
writes CTRL with the train bit set. In the model bench the write lands on the ``word_clk`` edge
106 ns after the release (the harness waits 0.1 us and then writes on the next word clock).

The logic's first analog decision is the trim's first strobe, 17 ``word_clk`` cycles after the
write (the two PRESET cycles, two to start the trim and its 13-cycle settling wait), which is
242 ns after reset. Every bias output must
be within 1 % of its final current by then, and the tuning DAC's output within 1 % of its final
voltage. The model bench checks this on transistors. It runs the bias and the tuning DAC from a
1 us supply ramp that starts at zero, so the constant-gm cell has to leave its zero-current state
through its start-up device, with each bias output loaded by the devices that the lane's blocks
put on its net (their diodes, the gates of their mirrors and their wiring) and the DAC at the
codes that the logic holds from reset. The bench reference follows the supply during the ramp and
is 100 uA from supply good, and the bench clocks are held still, so the run shows the bias's own
start and not its ripple. An output that never starts stops the bench with its name.

``wake_us`` is the time from supply good to ``ready``: the write's delay and the cold training on
the model, plus the time by which the bias settles after the first decision, if it does
(``bias_late_ns``), because a late bias would shift every decision by as much. The table gives
each step's start after supply good, with the first decision of each loop for its step. The
times are from ``signoff sim signoff/lane.toml model`` at each corner at commit c0b9826, on the
schematic blocks with the extracted delay core, the logic running on the model of that run's
own loop curves.

=================  ========  ========  ========  ================================================
Step               tt (us)   ss (us)   ff (us)   What the ASIC sees
=================  ========  ========  ========  ================================================
supply ramp        -1.000    -1.000    -1.000    ``rst_n`` held low, ``word_clk`` low, ``ready``
                                                 and flags low; no read means anything yet
bias start         -0.320    -0.290    -0.326    the constant-gm outputs at half their current
bias settled       -0.005    -0.005    -0.006    every output and ``vtune`` within 1 %
reset release      0         0         0         ``word_clk`` starts on the second clk250 edge,
                                                 STATUS reads 0x40 and FLAGS 0x00
preset load        0.106     0.106     0.106     the ASIC's CTRL write (0x21, train with P2),
                                                 STATUS 0x44; P2 is already loaded, two cycles
comparator trim    0.242     0.242     0.242     ``cmp_zero`` high, TRIM reads each trial
delay lock         1.122     1.122     1.122     DLL reads the applied code, FLAGS[1:0] the
                                                 delay loop's time-out and rail
duty calibration   8.802     8.482     8.482     DCC reads the applied code, STATUS[7:4] the
                                                 bank, FLAGS[3:2] the duty loop's flags
ready              13.67     13.35     13.35     ``ready`` high, STATUS 0x41, FLAGS 0x00
=================  ========  ========  ========  ================================================

The bias settles during the ramp at all three corners, 5 to 6 ns before supply good, because its
mirrors follow the reference to the ramp's end. So ``bias_late_ns`` is zero and ``wake_us`` is
the cold training's own time plus the 106 ns of the write, against a limit of 25 us. The wake
deck costs 1.8 to 3.4 CPU seconds. With the start-up device removed, on a scratch copy of the
cells, the line outputs stay at 0.026 uA (tt) and 0.0005 uA (ff) to the end of the run and the
bench stops on ``ib_line never started``. At ss_100C_1v71 the cell then starts from its own
leakage 0.67 us after supply good, which would add about 0.46 us to ``wake_us``.
