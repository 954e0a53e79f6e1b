* dewtap transmitter, behavioural stand-in for closing the lane bench (never signed off)
.subckt dewtap_tx ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 clk250 clk500 clk1g iref
+ dll0 dll1 dll2 dll3 dll4 dll5 dcc0 dcc1 dcc2 dcc3 dcc4
+ pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 post0 post1 post2 post3
+ txp txn vdd vss
riref iref vss 5k

* selection clocks, half a UI late so the register outputs have settled
bsel250 s250s vss v = (1 + tanh(20 * (v(clk250) - 0.9)))
bsel500 s500s vss v = (1 + tanh(20 * (v(clk500) - 0.9)))
bsel1g s1gs vss v = (1 + tanh(20 * (v(clk1g) - 0.9)))
rsel250 s250s s250 50
tsel250 s250 vss d250 vss z0=50 td=500p rel=10
rsel500 s500s s500 50
tsel500 s500 vss d500 vss z0=50 td=500p rel=10
rsel1g s1gs s1g 50
tsel1g s1g vss d1g vss z0=50 td=500p rel=10
rd250 d250 vss 50
rd500 d500 vss 50
rd1g d1g vss 50

* the second half of each word, held two nanoseconds longer
bhalf4 h4s vss v = 2 * v(ser4)
rh4 h4s h4 50
bhalf5 h5s vss v = 2 * v(ser5)
rh5 h5s h5 50
bhalf6 h6s vss v = 2 * v(ser6)
rh6 h6s h6 50
bhalf7 h7s vss v = 2 * v(ser7)
rh7 h7s h7 50
thalf4 h4 vss g4 vss z0=50 td=2n rel=10
thalf5 h5 vss g5 vss z0=50 td=2n rel=10
thalf6 h6 vss g6 vss z0=50 td=2n rel=10
thalf7 h7 vss g7 vss z0=50 td=2n rel=10
rg4 g4 vss 50
rg5 g5 vss 50
rg6 g6 vss 50
rg7 g7 vss 50

* 8:1 selection by clock level, as the latch-mux tree does
bser sraw vss v = (v(d250) * (v(d500) * (v(d1g) * v(ser0) + (1 - v(d1g)) * v(ser1))
+ + (1 - v(d500)) * (v(d1g) * v(ser2) + (1 - v(d1g)) * v(ser3)))
+ + (1 - v(d250)) * (v(d500) * (v(d1g) * v(g4) + (1 - v(d1g)) * v(g5))
+ + (1 - v(d500)) * (v(d1g) * v(g6) + (1 - v(d1g)) * v(g7)))) * 2 / v(vdd) - 1
rser sraw s0 1k
cser s0 vss 30f

* taps one UI apart
bbuf0 b0s vss v = 2 * v(s0)
rb0 b0s b0 50
tap2 b0 vss s2 vss z0=50 td=500p rel=10
rs2 s2 vss 50
bbuf2 b2s vss v = 2 * v(s2)
rb2 b2s b2 50
tap4 b2 vss s4 vss z0=50 td=500p rel=10
rs4 s4 vss 50

* segment units from the codes
bnpre npre vss v = (v(pre0) + 2 * v(pre1) + 4 * v(pre2)) / v(vdd)
bnmain nmain vss v = (v(main0) + 2 * v(main1) + 4 * v(main2) + 8 * v(main3) + 16 * v(main4)
+ + 32 * v(main5)) / v(vdd)
bnpost npost vss v = (v(post0) + 2 * v(post1) + 4 * v(post2) + 8 * v(post3)) / v(vdd)

* current-steering driver, 0.5 mA a unit, pre and post negative
bdrvn txn vss i = 0.25m * (v(nmain) * (1 + v(s2)) + v(npre) * (1 - v(s0))
+ + v(npost) * (1 - v(s4)))
bdrvp txp vss i = 0.25m * (v(nmain) * (1 - v(s2)) + v(npre) * (1 + v(s0))
+ + v(npost) * (1 + v(s4)))
rloadp vdd txp 50
rloadn vdd txn 50
cpadp txp vss 200f
cpadn txn vss 200f
.ends dewtap_tx
