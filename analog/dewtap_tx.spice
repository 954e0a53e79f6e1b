* dewtap transmitter lane, top level
.subckt dewtap_tx ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 clk250 clk500 clk1g iref
+ dll0 dll1 dll2 dll3 dll4 dll5 dll_half dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half dcc_bank0 dcc_bank1 dcc_bank2
+ dcc_bank3
+ pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 post0 post1 post2 post3
+ chop cmp_sel cmp_zero cmp_clk trim0 trim1 trim2 trim3 trim4 trim_half cmp_q
+ txp txn vdd vss

* bias
xbias iref ib_clk ib_mux ib_core ib_pre ib_main ib_post ib_drv ib_dac ib_ref ib_mult ib_dcc
+ vcm vdd vss bias

* CMOS serializer, 8:4 on clk250 and 4:2 on clk500
xck250 clk250 ck250p ck250n vdd vss ckbuf
xck500 clk500 ck500p ck500n vdd vss ckbuf
xmux8 ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 ck250p ck250n lane4_0 lane4_1 lane4_2 lane4_3
+ vdd vss mux8to4
xmux4 lane4_0 lane4_1 lane4_2 lane4_3 ck500p ck500n lane2_0 lane2_1 vdd vss mux4to2

* duty-corrected 1 GHz clock and CML 2:1 mux
xdcc clk1g dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half dcc_bank0 dcc_bank1 dcc_bank2 dcc_bank3 vtune ib_dcc ck1g vdd
+ vss dcc
xclk ck1g ck1gp ck1gn ib_clk vdd vss clk_cml
xmux2 lane2_0 lane2_1 ck1gp ck1gn serp sern ib_mux vdd vss cml_mux2

* delay core, the line on the mux output and the replica between the reference and the multiplier
xcore serp sern t0p t0n t2p t2n t4p t4n refp refn repp repn vtune ib_core vdd vss delay_core
xdac dll0 dll1 dll2 dll3 dll4 dll5 dll_half vcm vtune ib_dac vdd vss tune_dac

* delay and duty loops, read through one comparator
xloops clk500 ck1gp ck1gn refp refn repp repn chop cmp_sel cmp_zero cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim_half cmp_q ib_ref ib_mult vdd vss dewtap_loops

* pre-drivers, t0 pre-cursor, t2 main, t4 post-cursor
xpre_pre t0p t0n prep pren ib_pre vdd vss predrv units=8
xpre_main t2p t2n mainp mainn ib_main vdd vss predrv units=32
xpre_post t4p t4n postp postn ib_post vdd vss predrv units=16

* segmented driver and pads
xdriver prep pren mainp mainn postp postn pre0 pre1 pre2 main0 main1 main2 main3 main4 main5
+ post0 post1 post2 post3 txp txn ib_drv vdd vss driver
xpadp txp vdd vss pad_esd
xpadn txn vdd vss pad_esd

* estimated wire loads between blocks
cw_ser0 ser0 vss 20f
cw_ser1 ser1 vss 20f
cw_ser2 ser2 vss 20f
cw_ser3 ser3 vss 20f
cw_ser4 ser4 vss 20f
cw_ser5 ser5 vss 20f
cw_ser6 ser6 vss 20f
cw_ser7 ser7 vss 20f
cw_lane4_0 lane4_0 vss 10f
cw_lane4_1 lane4_1 vss 10f
cw_lane4_2 lane4_2 vss 10f
cw_lane4_3 lane4_3 vss 10f
cw_ck250p ck250p vss 15f
cw_ck250n ck250n vss 15f
cw_ck500p ck500p vss 15f
cw_ck500n ck500n vss 15f
cw_lane2_0 lane2_0 vss 10f
cw_lane2_1 lane2_1 vss 10f
cw_ck1g ck1g vss 10f
cw_serp serp vss 10f
cw_sern sern vss 10f
cw_vtune vtune vss 40f
cw_ck1gp ck1gp vss 15f
cw_ck1gn ck1gn vss 15f
.ends dewtap_tx
