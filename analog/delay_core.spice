* delay core: four-stage all-pass line with its tap followers, and the two-stage replica beside it
.subckt delay_core inp inn t0p t0n t2p t2n t4p t4n rinp rinn routp routn vtune ibias vdd vss

* bias chain, one for the line and the replica
* Every sink and tail of the six stages and their tap followers mirrors xmb directly, and every
* pmos source mirrors xmpd, so the line and the replica differ only in their own output devices.
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpm pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2

* varactor gate reference, made once for the six stages
* A stage's load unit carrying a mirrored copy of the negative capacitance's 0.1 mA, five units in
* series, so vref follows the stages' drain level over corners and sits about 60 mV above it,
* which puts the lock near the DAC's mid code. Its own error moves every varactor alike and
* leaves the replica-to-line difference alone.
xmref vref ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrref1 vdd vref1 vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrref2 vref1 vref2 vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrref3 vref2 vref3 vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrref4 vref3 vref4 vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrref5 vref4 vref vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* line

* stages
xs1 inp inn d1p d1n vtune ibias pbias vref vdd vss ap_stage
xs2 d1p d1n d2p d2n vtune ibias pbias vref vdd vss ap_stage
xs3 d2p d2n d3p d3n vtune ibias pbias vref vdd vss ap_stage
xs4 d3p d3n d4p d4n vtune ibias pbias vref vdd vss ap_stage

* tap followers, 20 um native at 0.3 mA on every stage input and on the last output
* The native device keeps the taps about 0.1 V below the drains, where the pre-driver's tail stays in
* saturation. The outputs of stages 1 and 3 get the same follower with a dummy load.
xm0p vdd inp t0p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0n vdd inn t0n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1p vdd d1p t1p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1n vdd d1n t1n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2p vdd d2p t2p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2n vdd d2n t2n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3p vdd d3p t3p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3n vdd d3n t3n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4p vdd d4p t4p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4n vdd d4n t4n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tap follower sinks, 0.3 mA
xms0p t0p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms0n t0n ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms1p t1p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms1n t1n ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms2p t2p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms2n t2n ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms3p t3p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms3n t3n ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms4p t4p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms4n t4n ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3

* dummy pre-driver inputs, 20 fF MOS gates on the untapped followers
xmd1p vss t1p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd1n vss t1n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd3p vss t3p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd3n vss t3n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dummy stage input on the last output, the next stage's followers with a 2Ct load of 160 fF
xmdfp vdd d4p dumfp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdfn vdd d4n dumfn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdsp dumfp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10
xmdsn dumfn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10
xcdp dumfp vss sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xcdn dumfn vss sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9

* replica, drawn beside the first two stages of the line

* stages
xrs1 rinp rinn rd1p rd1n vtune ibias pbias vref vdd vss ap_stage
xrs2 rd1p rd1n rd2p rd2n vtune ibias pbias vref vdd vss ap_stage

* tap followers as in the line, on the input, the middle node and the output
* The output follower is the line's t2 tap, so the multiplier port on routp and routn takes the
* place of the main pre-driver's input. The input follower drives a dummy like the line's t1.
xrm0p vdd rinp rt0p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrm0n vdd rinn rt0n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrm1p vdd rd1p rt1p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrm1n vdd rd1n rt1n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrm2p vdd rd2p routp vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrm2n vdd rd2n routn vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tap follower sinks, 0.3 mA
xrms0p rt0p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xrms0n rt0n ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xrms1p rt1p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xrms1n rt1n ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xrms2p routp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xrms2n routn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3

* dummy pre-driver inputs, 20 fF MOS gates
xrmd0p vss rt0p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmd0n vss rt0n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmd1p vss rt1p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmd1n vss rt1n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dummy third stage on the output, its followers with a 2Ct load
xrmdfp vdd rd2p rdumfp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrmdfn vdd rd2n rdumfn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrmdsp rdumfp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10
xrmdsn rdumfn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10
xrcdp rdumfp vss sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xrcdn rdumfn vss sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9

.ends delay_core
