* small lane for the wake deck's load walk, with wiring between the bias line and the tuning line
.subckt bias iref ib_a ib_b vcm vdd vss
.ends bias

.subckt tune_dac code0 vcm vtune ibias vdd vss
.ends tune_dac

.subckt consumer ibias vtune vdd vss units=2
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m={3*units} mult={3*units}
xfilter ibias gate vss sky130_fd_pr__res_high_po w=1 l=60
xcap gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xslow out gate source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xwell vtune well vss sky130_fd_pr__res_high_po w=0.35 l=60
xvar out well vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
cw_vtune vtune vss 10f
.ends consumer

.subckt dewtap_tx iref ib_a vtune vdd vss
xbias iref ib_a ib_b vcm vdd vss bias
xdac code0 vcm vtune ib_b vdd vss tune_dac
xuse ib_a vtune vdd vss consumer units=4
cw_vtune vtune vss 40f
cw_couple ib_a vtune 5f
.ends dewtap_tx
