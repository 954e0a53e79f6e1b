* segmented CML output driver
.subckt driver prep pren mainp mainn postp postn pre0 pre1 pre2 main0 main1 main2 main3 main4 main5
+ post0 post1 post2 post3 outp outn iunit vdd vss

* unit bias, 100 uA a finger
* The diode sits on an always-on copy of the code switch (2 um a finger, about 60 mV at ss), so every
* tail sees the same source drop.
xmb iunit iunit bias_source vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbs bias_source vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 50 ohm loads, eight 400 ohm legs with heads
xrp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=5.8 m=8 mult=8
xrn vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=5.8 m=8 mult=8

* estimated wire load, bias line and pad nets
cw_iunit iunit vss 20f
cw_outp outp vss 30f
cw_outn outn vss 30f

* main pair, 160 um lvt for the presets' 32 units
xmmainp outn mainp source_main vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32 mult=32
xmmainn outp mainn source_main vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32 mult=32
cw_source_main source_main vss 5f

* main tails, five fingers a 0.5 mA unit, bit k switching 2^k units
xtmain0 source_main iunit switch_main0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
xsmain0 switch_main0 main0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
xtmain1 source_main iunit switch_main1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 mult=10
xsmain1 switch_main1 main1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
xtmain2 source_main iunit switch_main2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20
xsmain2 switch_main2 main2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20
xtmain3 source_main iunit switch_main3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40 mult=40
xsmain3 switch_main3 main3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40
xtmain4 source_main iunit switch_main4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=80 mult=80
xsmain4 switch_main4 main4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=80 mult=80
xtmain5 source_main iunit switch_main5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=160 mult=160
xsmain5 switch_main5 main5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=160 mult=160

* pre pair, 40 um lvt for the code's 7 units, cross-wired
xmprep outp prep source_pre vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
xmpren outn pren source_pre vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
cw_source_pre source_pre vss 5f

* pre tails, five fingers a 0.5 mA unit, bit k switching 2^k units
xtpre0 source_pre iunit switch_pre0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
xspre0 switch_pre0 pre0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
xtpre1 source_pre iunit switch_pre1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 mult=10
xspre1 switch_pre1 pre1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
xtpre2 source_pre iunit switch_pre2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20
xspre2 switch_pre2 pre2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20

* post pair, 80 um lvt for the code's 15 units, cross-wired
xmpostp outp postp source_post vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
xmpostn outn postn source_post vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
cw_source_post source_post vss 5f

* post tails, five fingers a 0.5 mA unit, bit k switching 2^k units
xtpost0 source_post iunit switch_post0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
xspost0 switch_post0 post0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
xtpost1 source_post iunit switch_post1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 mult=10
xspost1 switch_post1 post1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
xtpost2 source_post iunit switch_post2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20
xspost2 switch_post2 post2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20
xtpost3 source_post iunit switch_post3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40 mult=40
xspost3 switch_post3 post3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40

.ends driver
