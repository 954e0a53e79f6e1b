* delay and duty loops from the reference to the comparator decision
.subckt dewtap_loops clk500 ck1gp ck1gn refp refn repp repn chop cmp_sel cmp_zero cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim_half cmp_q ib_ref ib_mult vdd vss

* reference out to the replica in the delay core
xref clk500 refp refn ib_ref vdd vss ref_buf

* phase detector
* Port a takes the reference at the replica input pins, so the replica's own delay is all that
* separates the two ports. chop swaps port b, which is the loop's only inversion in phase 1.
xmult refp refn repp repn chop dllp dlln ib_mult vdd vss gilbert

* duty sense of the mux clock
xsense ck1gp ck1gn dccp dccn vdd vss duty_sense

* comparator and its input select
* The swap input of the select acts on the duty pair only, so the one chop signal inverts each
* loop exactly once.
xselect dllp dlln dccp dccn cmp_sel cmp_zero chop cmpp cmpn vdd vss cmp_mux
xcmp cmpp cmpn cmp_clk trim0 trim1 trim2 trim3 trim4 trim_half cmp_q vdd vss strongarm

* estimated wire load, reference out to the replica and back
cw_clk500 clk500 vss 20f
cw_refp refp vss 10f
cw_refn refn vss 10f
cw_repp repp vss 10f
cw_repn repn vss 10f

* estimated wire load, loop outputs across to the select
cw_dllp dllp vss 20f
cw_dlln dlln vss 20f
cw_ck1gp ck1gp vss 20f
cw_ck1gn ck1gn vss 20f
cw_dccp dccp vss 20f
cw_dccn dccn vss 20f
cw_cmpp cmpp vss 5f
cw_cmpn cmpn vss 5f

* estimated wire load, logic lines
cw_chop chop vss 20f
cw_cmp_sel cmp_sel vss 10f
cw_cmp_zero cmp_zero vss 10f
cw_cmp_clk cmp_clk vss 10f
cw_trim0 trim0 vss 10f
cw_trim1 trim1 vss 10f
cw_trim2 trim2 vss 10f
cw_trim3 trim3 vss 10f
cw_trim4 trim4 vss 10f
cw_trim_half trim_half vss 10f
cw_cmp_q cmp_q vss 10f

.ends dewtap_loops
