* all-pass delay stage
.subckt ap_stage inp inn outp outn vtune ibias vdd vss

* bias diode, 100 uA
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos bias for the level-restoring followers
xmpm pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input followers, 40 um lvt at 1 mA for about 70 ohm against the Miller load of Ct
* These drive the tuning capacitance, so their gain and input capacitance set the stage's flat gain.
xmfp vdd inp drvp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmfn vdd inn drvn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmsp drvp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10
xmsn drvn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10

* level-restoring followers, 0.2 mA, they only drive the pair gates
* An lvt follower alone leaves the pair sources near 0 V at ss, so this pmos stage lifts the gate
* back by one Vgs. Its gain is taken up by the pair's degeneration.
xmgp vss drvp gatep gatep sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmgn vss drvn gaten gaten sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcp gatep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
xmcn gaten pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2

* degenerated pair, 20 um lvt at 0.6 mA a side
xmp outn gatep srcp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn outp gaten srcn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* split tails, 0.6 mA each
xmtp srcp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6
xmtn srcn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6

* degeneration, 515 ohm across the sources
* Gm*Rd is about 1.3 rather than 1, which makes up the 2.4 dB lost in the two followers.
xrs srcp srcn vss sky130_fd_pr__res_high_po w=3 l=3.5

* loads, 624 ohm with heads
xrdp vdd outp vss sky130_fd_pr__res_high_po w=3 l=4.5
xrdn vdd outn vss sky130_fd_pr__res_high_po w=3 l=4.5

* tuning capacitance, gate side to its own drain
* Ct is driven from the lvt follower output, which carries the gate signal at its own DC level.
* fixed part, 45 fF
* The fixed part is small so that the slow corner can still reach 500 ps at the low end of the code.
xcfp drvp outn sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
xcfn drvn outp sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
* series MIM, 900 fF, three times the varactor's maximum
xccp drvp varp sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21
xccn drvn varn sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21
* varactor, fourteen 5 x 0.5 um fingers, 60 to 310 fF
* Longer fingers have a Q below 1 at 1 GHz in the transition, so the gate length stays at 0.5 um.
xcvp outn varp vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=14
xcvn outp varn vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=14
* varactor well bias from vtune, 60 kohm
xrvp varp vtune vss sky130_fd_pr__res_high_po w=0.35 l=60
xrvn varn vtune vss sky130_fd_pr__res_high_po w=0.35 l=60

* estimated wire load, local
cw_drvp drvp vss 3f
cw_drvn drvn vss 3f
cw_gatep gatep vss 2f
cw_gaten gaten vss 2f
cw_srcp srcp vss 2f
cw_srcn srcn vss 2f
cw_outp outp vss 2f
cw_outn outn vss 2f

.ends ap_stage
