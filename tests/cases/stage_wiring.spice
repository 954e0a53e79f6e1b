* extracted stage with known wiring capacitance
.subckt ap_stage inp inn outp outn vtune ibias pbias vref vdd vss
X0 outp inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 outp vss 10f
C1 outp polyn 2f
C2 outp outn 1f
C3 inp vss 3e-15
C4 outn vdd 4f
C5 outn vss 500a
C6 inn vss 6f
.ends ap_stage
