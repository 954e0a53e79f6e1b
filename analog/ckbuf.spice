* CMOS clock splitter, true and complement
.subckt ckbuf ck ckp ckn vdd vss

* input inverter, p three times n for even edges
xin_p split ck vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xin_n split ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* complement branch, first inverter
xinvert_p invert split vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xinvert_n invert split vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* complement output, about 70 fF of mux clock and wire
xckn_p ckn invert vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xckn_n ckn invert vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38

* true branch, always-on pass gate sized to match the first inverter's delay
xpass_p split vss pass vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xpass_n split vdd pass vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* true output, same as the complement output
xckp_p ckp pass vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xckp_n ckp pass vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38

* estimated wire load
cw_split split vss 2f
cw_invert invert vss 1f
cw_pass pass vss 1f
.ends ckbuf
