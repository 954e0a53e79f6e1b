* Comparator input select, duty-pair swap and offset-trim short
.subckt cmp_mux dllp dlln dccp dccn sel zero swap outp outn vdd vss

* logic gates
.subckt cmp_mux_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static decode, minimum size
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet
.ends cmp_mux_inverter

.subckt cmp_mux_nor2 a b y vdd vss
xp0 y a s0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series
xp1 s0 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one pulls down, minimum size
xn1 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cmp_mux_nor2

* y = not (a and b, or c and d)
.subckt cmp_mux_aoi22 a b c d y vdd vss
xna y a sn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xnb sn0 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnc y c sn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd sn1 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa sp a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series on every path
xpb sp b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpc y c sp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpd y d sp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends cmp_mux_aoi22

* Transmission gate, on while en is high. Both devices pass the 0.9 to 1.4 V
* common mode between them at every corner.
.subckt cmp_mux_gate a y en vdd vss
xn a en y vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low resistance against the comparator kickback
xp a en_b y vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ twice the nfet for the lower hole mobility
xinv en en_b vdd vss cmp_mux_inverter
.ends cmp_mux_gate

* control inverters
xsel_b sel sel_b vdd vss cmp_mux_inverter
xzero_b zero zero_b vdd vss cmp_mux_inverter
xswap_b swap swap_b vdd vss cmp_mux_inverter

* duty pair order on outn, swap xor zero
xcross swap zero swap_b zero_b cross vdd vss cmp_mux_aoi22
xcross_b cross cross_b vdd vss cmp_mux_inverter

* gate enables
xen_p_dll sel en_p_dll vdd vss cmp_mux_inverter
xen_p_dccp sel_b swap en_p_dccp vdd vss cmp_mux_nor2
xen_p_dccn sel_b swap_b en_p_dccn vdd vss cmp_mux_nor2
xen_n_dlln sel zero en_n_dlln vdd vss cmp_mux_nor2
xen_n_dllp sel zero_b en_n_dllp vdd vss cmp_mux_nor2
xen_n_dccn sel_b cross en_n_dccn vdd vss cmp_mux_nor2
xen_n_dccp sel_b cross_b en_n_dccp vdd vss cmp_mux_nor2

* outp
xp_dll dllp outp en_p_dll vdd vss cmp_mux_gate
xp_dccp dccp outp en_p_dccp vdd vss cmp_mux_gate
xp_dccn dccn outp en_p_dccn vdd vss cmp_mux_gate
xp_dummy dlln outp vss vdd vss cmp_mux_gate $ held off, gives outp and dlln the same gate count as their partners

* outn
* With zero asserted, outn takes the same input as outp, so the comparator sees
* the selected pair's positive side on both inputs.
xn_dlln dlln outn en_n_dlln vdd vss cmp_mux_gate
xn_dllp dllp outn en_n_dllp vdd vss cmp_mux_gate
xn_dccn dccn outn en_n_dccn vdd vss cmp_mux_gate
xn_dccp dccp outn en_n_dccp vdd vss cmp_mux_gate

* wire loads
cw_outp outp vss 4f
cw_outn outn vss 4f

.ends cmp_mux
