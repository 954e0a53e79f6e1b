* all-pass delay stage
.subckt ap_stage inp inn outp outn vtune ibias pbias vref vdd vss

* input followers, 40 um lvt at 1 mA against the Miller load of Ct
xmfp vdd inp drvp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmfn vdd inn drvn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmsp drvp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10
xmsn drvn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10

* level-restoring followers, 0.2 mA, they only drive the pair gates
* An lvt follower alone leaves the pair sources near 0 V at ss, so this pmos stage lifts the gate
* back by one Vgs. Its gain is taken up by the pair's degeneration.
* Both are twice the width that the current needs, for the source's headroom at -40 C and 1.71 V,
* where the lift leaves it under 0.1 V. At half the width the four stages' gain at 50 MHz fell to
* -18.9 dB at sf_n40C_1v71, and it is still -9.3 dB at this width (extracted line). The wider
* follower lifts less, so at ss_100C_1v71 the pair sources sit at 0.41 V (0.46 V before), against
* the tails' 0.23 V saturation voltage.
xmgp vss drvp gatep gatep sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2 mult=2
xmgn vss drvn gaten gaten sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2 mult=2
xmcp gatep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4
xmcn gaten pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4

* degenerated pair, 10 um lvt at 0.2 mA a side, narrow for a small drain junction
xmp outn gatep srcp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn outp gaten srcn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* split tails, 0.2 mA each
xmtp srcp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xmtn srcn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2

* degeneration, 970 ohm across the sources, at the kit's 2.85 um high-poly width
* More degeneration flattens tt and ff further but lets ss peak, and 970 ohm splits the two.
xrs srcp srcn vss sky130_fd_pr__res_high_po w=2.85 l=7.255

* loads, two 624 ohm units in series
* Each drain carries 0.3 mA (pair and negative capacitance), so the drop is that of the bias
* block's common-mode replica, which runs 0.6 mA into one unit.
xrdp vdd loadp vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrdp2 loadp outp vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrdn vdd loadn vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrdn2 loadn outn vss sky130_fd_pr__res_high_po w=2.85 l=4.215

* negative capacitance on the drains, cross-coupled lvt pair with a MOS capacitor on each source
* It cancels the drain capacitance that is not Ct (next follower, tap follower, junctions, wire)
* and a little more, which makes up the follower's loss into the Miller load near 1 GHz. The
* capacitors keep the pair out of DC, and the node stays stable while this stays below the drain's
* total capacitance. They are MOS rather than MIM because a MIM here over-cancels at ss and
* under-cancels at ff.
* pair 8 um, whose gm at 0.1 mA keeps the cancellation up to 1 GHz at ss
* At 3 um the gain at ss rose to a bump near 560 MHz and fell 0.9 dB below its low-frequency value
* by 1 GHz, 1.5 dB of flatness.
xmncp outp outn ncp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmncn outn outp ncn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* capacitors set by four-stage AC runs of the extracted line at the delay loop's zero, all corners
* The flatness is sharp in this width: on the same extraction 5.5 um peaks ss to 1.50 dB, and on
* each redraw it moved by a quarter micron.
xmccp vss ncp vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=2.1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xmccn vss ncn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=2.1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
* tails, 0.1 mA each
xmnctp ncp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnctn ncn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tuning capacitance, gate side to its own drain
* Ct is driven from the lvt follower output, which carries the gate signal at its own DC level.
* fixed part, 8 fF, small because the extracted drains already carry about 25 fF of wiring
* The lock at ss moves most with it: 12 fF puts it at code 11 and 16 fF near code 3.
xcfp drvp outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfn drvn outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* series MIMs either side of the varactor, 1 pF each, so 500 fF in series
* The drain side is a MIM as well, so the varactor's gate sits at vref rather than at its own
* drain's common mode, which moves with every stage's own tail and loads. Its bottom plate is on
* the varactor's gate, which keeps the plate's parasitic off the drain.
xccp drvp varp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xccn drvn varn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcgp outn polyp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcgn outp polyn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
* varactor, four 10 x 0.5 um fingers, 30 to 164 fF a side from -0.6 to 0.6 V (eight 5 um: 34 to 169)
* The area of eight 5 um fingers, drawn as four: fewer finger ends leave 4 fF less at the bottom of
* the range, the Q at 1 GHz falls from 7.5 to 6.1 in the transition and from 10.2 to 7.2 at the top,
* and the kit model's charge and resistor elements, which cost most of every transient that holds
* the block, are halved (a 30 ns loop deck on the extraction took 48 CPU s against 76).
* A larger varactor needs smaller series MIMs to keep Ct, which narrows its tuning range. On the
* extracted line twice this area left ss with no lock, and 6 um of eight fingers put the lock at ss
* near code 20, where the curve flattens, so the area stays as it was. Longer fingers have a Q below
* 1 at 1 GHz in the transition, so the gate length stays at 0.5 um. Each finger is its own device,
* as drawn, so each keeps its own draw.
xcvp1 polyp varp vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xcvp2 polyp varp vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xcvp3 polyp varp vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xcvp4 polyp varp vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xcvn1 polyn varn vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xcvn2 polyn varn vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xcvn3 polyn varn vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xcvn4 polyn varn vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
* varactor well bias from vtune and gate bias from vref, 60 kohm each
xrvp varp vtune vss sky130_fd_pr__res_high_po w=0.35 l=60
xrvn varn vtune vss sky130_fd_pr__res_high_po w=0.35 l=60
xrgp polyp vref vss sky130_fd_pr__res_high_po w=0.35 l=60
xrgn polyn vref vss sky130_fd_pr__res_high_po w=0.35 l=60

.ends ap_stage
