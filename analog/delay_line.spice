* four-stage all-pass delay line with tap followers
.subckt delay_line inp inn t0p t0n t2p t2n t4p t4n vtune ibias vdd vss

* bias diode, 100 uA from the constant-gm reference
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos mirror, 100 uA into each stage's bias diode
xmpm pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp1 bias1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2 bias2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp3 bias3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp4 bias4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* stages
xs1 inp inn d1p d1n vtune bias1 vdd vss ap_stage
xs2 d1p d1n d2p d2n vtune bias2 vdd vss ap_stage
xs3 d2p d2n d3p d3n vtune bias3 vdd vss ap_stage
xs4 d3p d3n d4p d4n vtune bias4 vdd vss ap_stage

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

* estimated wire load, stage to stage
cw_inp inp vss 10f
cw_inn inn vss 10f
cw_d1p d1p vss 5f
cw_d1n d1n vss 5f
cw_d2p d2p vss 5f
cw_d2n d2n vss 5f
cw_d3p d3p vss 5f
cw_d3n d3n vss 5f
cw_d4p d4p vss 5f
cw_d4n d4n vss 5f

* estimated wire load, taps across to the pre-drivers
cw_t0p t0p vss 15f
cw_t0n t0n vss 15f
cw_t1p t1p vss 15f
cw_t1n t1n vss 15f
cw_t2p t2p vss 15f
cw_t2n t2n vss 15f
cw_t3p t3p vss 15f
cw_t3n t3n vss 15f
cw_t4p t4p vss 15f
cw_t4n t4n vss 15f

* estimated wire load, tuning and bias lines along the line
cw_vtune vtune vss 30f
cw_pbias pbias vss 10f

.ends delay_line
