* delay loop phase detector: linear MOS Gilbert multiplier with chop and a two-pole filter
.subckt gilbert ap an bp bn chop outp outn ibias vdd vss

* multiplier cell, lo drives the bottom pair and hi the quad
* The quad pairs are not degenerated. Degeneration lowers the product and the quad's offset
* current alike, so it buys linear range but never a better ratio of signal to offset.
.subckt gilbert_cell lop lon hip hin outp outn ibias vss
xm1 qa lop bs1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 100 uA, small, its offset never reaches the coupled quad
xm2 qb lon bs2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xra bs1 bs2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ 1.2 kohm, 80 % tail swing from the reference
xt1 bs1 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 100 uA
xt2 bs2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 outn hip qa vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA, twice the area against threshold mismatch
xm4 outp hin qa vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 outp hip qb vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 outn hin qb vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_bs1 bs1 vss 1f
cw_bs2 bs2 vss 1f
cw_qa qa vss 2f
cw_qb qb vss 2f
.ends gilbert_cell

* port gain stage
* Both ports use this stage with the same load, so their delays match. The delay is set by the
* load resistor and the couplings it drives, not by the pair.
.subckt gilbert_amp inp inn outp outn ibias vdd vss
xmp outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gain near 6 into 1 kohm
xmn outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt src ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ 0.8 mA
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.14 $ 1 kohm, pole near 1 GHz, output at 1.4 V
xrln vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.14
cw_src src vss 2f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends gilbert_amp

* transmission gate
.subckt gilbert_switch a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 ps with a quad gate
xp a off b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gilbert_switch

* bias diode
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 100 uA, unit of the tails

* pmos mirror for the gate bias branches
xmpm pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmplo vlo pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmphi vhi pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bottom gate level
xdlo vlo vlo tlo vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one bottom side
xrlo tlo vss vss sky130_fd_pr__res_high_po w=1.41 l=9.66 $ 2.5 kohm, 0.25 V across the tails

* quad gate level
xdhi vhi vhi thi vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ two quad devices
xrhi thi vss vss sky130_fd_pr__res_high_po w=1.41 l=29.6 $ 0.35 to 0.38 V across the bottom pair at its full swing

* chop drive
xchop1n chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static between decisions
xchop1p chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xchop2n chopt chopb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xchop2p chopt chopb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* copy of the replica's output follower on the reference port
* Port b is the replica's tap follower, whose delay into this port's load is near 40 ps. Port a
* goes through the same device with the same sink and load, so only the replica's stages lie
* between the two.
xfap vdd ap fap vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the replica's tap follower
xfan vdd an fan vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfsp fap ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3 $ 0.3 mA, as in the replica
xfsn fan ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3

* port gain stages
xampa fap fan gap gan ibias vdd vss gilbert_amp
xampb bp bn gbp gbn ibias vdd vss gilbert_amp

* port coupling, one for each gate level
* Both gain stages drive the same four capacitors, so they are loaded alike and the gate levels do
* not depend on either port's common mode.
xcaplo gap xalop sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, six times the bottom gate
xcanlo gan xalon sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcaphi gap xahip sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 400 fF, three times the two quad gates
xcanhi gan xahin sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcbplo gbp xblop sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcbnlo gbn xblon sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcbphi gbp xbhip sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcbnhi gbn xbhin sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* replica port swap, straight in chop phase 0
* The switches sit behind the coupling, where both ports have the same gate levels. In front of it
* their resistance followed the two ports' different common modes, which moved the zero by 3 degrees.
xsblopp xblop blop chopb chopt vdd vss gilbert_switch
xsblonn xblon blon chopb chopt vdd vss gilbert_switch
xsblopn xblop blon chopt chopb vdd vss gilbert_switch
xsblonp xblon blop chopt chopb vdd vss gilbert_switch
xsbhipp xbhip bhip chopb chopt vdd vss gilbert_switch
xsbhinn xbhin bhin chopb chopt vdd vss gilbert_switch
xsbhipn xbhip bhin chopt chopb vdd vss gilbert_switch
xsbhinp xbhin bhip chopt chopb vdd vss gilbert_switch

* reference port, the same switches held straight
xsalopp xalop alop vdd vss vdd vss gilbert_switch
xsalonn xalon alon vdd vss vdd vss gilbert_switch
xsalopn xalop alon vss vdd vdd vss gilbert_switch
xsalonp xalon alop vss vdd vdd vss gilbert_switch
xsahipp xahip ahip vdd vss vdd vss gilbert_switch
xsahinn xahin ahin vdd vss vdd vss gilbert_switch
xsahipn xahip ahin vss vdd vdd vss gilbert_switch
xsahinp xahin ahip vss vdd vdd vss gilbert_switch

* gate bias
xralop alop vlo vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm, 2.3 ns to restore the level
xralon alon vlo vss sky130_fd_pr__res_high_po w=0.35 l=10
xrahip ahip vhi vss sky130_fd_pr__res_high_po w=0.35 l=10
xrahin ahin vhi vss sky130_fd_pr__res_high_po w=0.35 l=10
xrblop blop vlo vss sky130_fd_pr__res_high_po w=0.35 l=10
xrblon blon vlo vss sky130_fd_pr__res_high_po w=0.35 l=10
xrbhip bhip vhi vss sky130_fd_pr__res_high_po w=0.35 l=10
xrbhin bhin vhi vss sky130_fd_pr__res_high_po w=0.35 l=10

* two cells with the ports exchanged
* The bottom pair and the quad differ in delay by about 10 degrees at 500 MHz. With the ports
* exchanged in the second cell the skew enters the two products with opposite signs, so the sum is
* still zero at quadrature.
xcell1 alop alon bhip bhin rawp rawn ibias vss gilbert_cell
xcell2 blop blon ahip ahin rawp rawn ibias vss gilbert_cell

* loads
xrlp vdd rawp vss sky130_fd_pr__res_high_po w=5.7 l=41.4 $ 2.2 kohm, 0.45 V at 200 uA, wide for matching
xrln vdd rawn vss sky130_fd_pr__res_high_po w=5.7 l=41.4

* first section
xc1p rawp vss sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ 1.5 pF, 3.3 ns on the loads
xc1n rawn vss sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7

* second section
* The comparator's preamplifier adds about 0.3 pF on each output, as much as the capacitor here,
* so the resistor is sized for 6 ns with both.
xr2p rawp outp vss sky130_fd_pr__res_high_po w=0.69 l=20.1 $ 10 kohm
xr2n rawn outn vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xc2p outp vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.3 pF, also takes the comparator kickback
xc2n outn vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* estimated wire load, local
* The follower outputs carry the replica output's own 15 fF and the 10 fF across to this block.
cw_fap fap vss 25f
cw_fan fan vss 25f
cw_xalop xalop vss 1f
cw_xalon xalon vss 1f
cw_xahip xahip vss 1f
cw_xahin xahin vss 1f
cw_xblop xblop vss 1f
cw_xblon xblon vss 1f
cw_xbhip xbhip vss 1f
cw_xbhin xbhin vss 1f
cw_vlo vlo vss 5f
cw_vhi vhi vss 5f
cw_rawp rawp vss 5f
cw_rawn rawn vss 5f
cw_chopt chopt vss 3f
cw_chopb chopb vss 3f

.ends gilbert
