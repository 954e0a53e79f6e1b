* two-stage replica of the delay line for the delay loop
.subckt replica inp inn outp outn vtune ibias vdd vss

* bias diode, 100 uA from the constant-gm reference
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos mirror, 100 uA into each stage's bias diode
xmpm pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp1 bias1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2 bias2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* stages
xs1 inp inn d1p d1n vtune bias1 vdd vss ap_stage
xs2 d1p d1n d2p d2n vtune bias2 vdd vss ap_stage

* tap followers as in the line, on the input, the middle node and the output
* The output follower is the line's t2 tap, so the multiplier port on outp and outn takes the
* place of the main pre-driver's input. The input follower drives a dummy like the line's t1.
xm0p vdd inp t0p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0n vdd inn t0n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1p vdd d1p t1p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1n vdd d1n t1n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2p vdd d2p outp vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2n vdd d2n outn vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tap follower sinks, 0.3 mA
xms0p t0p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms0n t0n ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms1p t1p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms1n t1n ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms2p outp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xms2n outn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3

* dummy pre-driver inputs, 20 fF MOS gates
xmd0p vss t0p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd0n vss t0n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd1p vss t1p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd1n vss t1n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dummy third stage on the output, its followers with a 2Ct load
xmdfp vdd d2p dumfp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdfn vdd d2n dumfn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdsp dumfp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10
xmdsn dumfn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10
xcdp dumfp vss sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xcdn dumfn vss sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9

* estimated wire load, stage to stage as in the line
cw_inp inp vss 10f
cw_inn inn vss 10f
cw_d1p d1p vss 5f
cw_d1n d1n vss 5f
cw_d2p d2p vss 5f
cw_d2n d2n vss 5f

* estimated wire load, taps
cw_t0p t0p vss 15f
cw_t0n t0n vss 15f
cw_t1p t1p vss 15f
cw_t1n t1n vss 15f
cw_outp outp vss 15f
cw_outn outn vss 15f

* estimated wire load, tuning and bias lines
cw_vtune vtune vss 15f
cw_pbias pbias vss 5f

.ends replica
