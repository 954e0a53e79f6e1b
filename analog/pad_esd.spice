* output pad with ESD diodes
.subckt pad_esd pad vdd vss

* ESD diodes to both rails, 60 um2 each
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=60 perim=64
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=60 perim=64

* pad plate, 52 um2 of MIM
* The MIM stands in for the plate and holds the pad above 200 fF at ff, where junctions and MIM
* are lowest.
xcpad pad vss sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2

.ends pad_esd
