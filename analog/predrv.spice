* CML limiting pre-driver
.subckt predrv inp inn outp outn ibias vdd vss units=32

* bias diode, 50 uA a finger
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2

* input pair, 12 um lvt for the 25 fF input limit
* Below an input common mode of about 0.95 V at ss the tail leaves saturation, and at 0.8 V the
* stage runs on two thirds of its current. The 1 kohm loads keep enough swing there to limit.
xm1p mid_n inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1n mid_p inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input tail, 0.8 mA
xm1t tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16

* input loads, 1 kohm
xr1p vdd mid_n vss sky130_fd_pr__res_high_po w=1.41 l=3.14
xr1n vdd mid_p vss sky130_fd_pr__res_high_po w=1.41 l=3.14

* estimated wire load, local
cw_mid_p mid_p vss 3f
cw_mid_n mid_n vss 3f
cw_tail1 tail1 vss 2f

* output pair, 40 um lvt switches the main segment's 4.8 mA
* The pair is not scaled with units, so every instance loads its input stage alike.
xm2p outn mid_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
xm2n outp mid_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8

* output tail, 0.15 mA a driver unit
xm2t tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={3*units} mult={3*units}

* output loads, 4.67 kohm a unit for 0.7 V of swing
xr2p vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=19.08 m={units} mult={units}
xr2n vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=19.08 m={units} mult={units}

* estimated wire load, local and to the driver segment
cw_tail2 tail2 vss 3f
cw_outp outp vss 15f
cw_outn outn vss 15f

.ends predrv
