Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the requirements
and the plan, and reported faults that they could show with a failing case. Each finding below
changed the plan. Where the test that covers a finding belongs to a later part of the lane, the
table says that it has not run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Each all-pass pair has its tuning capacitance from gate to drain, so the next stage loads a
       drain with about twice that capacitance. An unbuffered chain at typical (Gm = 1/300 S,
       Rd = 300 ohm, Ct = 280 fF) loses 8.9 dB at 500 MHz and 16.3 dB at 1 GHz over four stages,
       and the far-end eye falls to 12 to 59 mVppd.
     - blocks gain flatness and the eye
     - A source follower drives every pair input and every tap. The drain parasitic stays below
       4 % of Ct, the follower output resistance below Rd/6, and the pair sources above 0.3 V at
       ss_100C_1v71.
     - The AC run at typical of the four-stage chain with and without followers, in the design
       note on buffering the delay line: -8.5 dB against -20.1 dB at 1 GHz. The first-cut line is
       still 5.1 to 7.0 dB from flat in its design bench, and the line bench's flatness row has
       not run yet.
   * - R2
     - A 2:1 latch mux sends two bits per clock period. With the 8:4 stage on 500 MHz and the 4:2
       stage on 1 GHz every pair of bits is sent twice and half the PRBS never reaches the pad.
     - blocks every PRBS row
     - The 8:4 stage runs on clk250, the 4:2 stage on clk500 and the CML 2:1 mux on the corrected
       clk1g. No divider sits in the analog clock path.
     - The lane bench compares every PRBS7 bit at the far end with the bit sent. The serializer
       bench sends the word 0x1F35, which is not symmetric in time, and checks both 1 Gb/s lanes
       bit by bit.
   * - R3
     - A noiseless one-bit decision leaves the comparator offset as a dead zone. With 10 ps of
       offset and chop pairs split by one rule, the held duty error was -14.3 or +17.3 ps.
     - blocks the duty row with mismatch, risks the delay row
     - One search and one tracker for each chop phase. The held code is the mean of the two phase
       codes, and each decision is paired with its chop phase through the synchroniser latency.
     - Logic bench cases with offsets of +/-3 codes, and the mismatch rows of the line and duty
       benches. None of these has run yet.
   * - R4
     - The varactor swings 5.3 to 1 over a 0.4 V transition that moves with corner and with the
       stage common mode. A plain 6-bit DAC gives 10 to 16 ps of two-stage delay a code and locks
       near code 54 to 61 at ff.
     - risks the delay row
     - A fixed MIM capacitor in parallel with the varactor branch limits tuning to +/-35 % of Ct,
       and the DAC span follows the stage common mode. The steepest step stays below 6 ps.
     - The line bench's code step at the held code, and the model bench's delay against code at
       every corner. Neither has run yet. The delay against code of the first-cut line is in the
       line's design notes.
   * - R5
     - A loop search on transistors costs 6.6 us of simulated time a sample, so the loop benches
       alone would take 400 to 660 CPU minutes against a budget of 170.
     - CI time
     - Loop benches measure the analog part of each loop in short transients and run the logic on
       those curves. CI runs three mismatch samples a corner, and long sweeps are make targets.
     - The wall time of each bench in the CI log.
   * - R6
     - The comparator strobe is locked to the clock, so sense ripple is sampled at one phase and
       reads as offset that chopping keeps. A one-pole sense filter leaves 6.5 to 7 ps of UI
       mismatch, and the duty budget reaches 18.5 ps against 12.
     - risks the duty row
     - The duty sense and the multiplier output filter are two-pole, with sections of 6 to 15 ns,
       and ripple has its own budget line.
     - The duty bench at every corner, which has not run yet.
   * - R7
     - If the line and duty benches ran their own search while the lane took its codes from the
       logic, a split pair could be resolved two ways 31.6 ps apart, and logic that paired
       decisions with the wrong chop phase would still pass.
     - risks the delay and duty rows
     - Every loop row is measured at the code that the shipping logic holds, run in Icarus on
       curves that the bench measured on transistors at that corner and sample.
     - The line, duty and lane benches, once the logic is in. Not run yet. The first lane holds
       fixed codes.
   * - R8
     - A third harmonic 20 dB down shifts the lock by about 3 ps with a linear multiplier, and by
       40 to 45 ps if the multiplier's quad switches.
     - risks the delay row
     - Both multiplier ports stay linear, and the reference buffer keeps its third harmonic at
       least 22 dB down. The budget carries 3 ps for it.
     - The line bench, which has not run yet.
   * - R9
     - Five bits give 31 steps, so +/-60 ps with steps of at most 4 ps leaves every step between
       3.87 and 4.0 ps. Binary weights with 1 % unit mismatch spread a step by 5.6 %, and the
       45 % clock sits near code 28 where offset pushes a phase code toward the rail.
     - risks the duty row
     - The corrector is unary with 31 steps set by a ratio. The comparator's offset sigma stays
       at or below 1.5 mV. Step and range are stretch rows at each corner and the 12 ps row stays
       binding. A six-bit corrector was not taken, because the specification sets five bits.
     - The duty bench's step and range rows and the logic bench's rail flags, neither run yet.
       The first-cut corrector's step and range at the three corners are in its design notes.
