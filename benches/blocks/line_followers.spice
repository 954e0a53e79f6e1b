* four-stage chain with and without source followers
.include ../../build/corners/tt_025C_1v80.spice
.include ../../analog/ap_stage.spice
.include ../../analog/delay_core.spice

* unbuffered stage for the comparison, Ct straight from the previous drain
* Same pair, loads and tuning capacitance as ap_stage, degeneration set for unity Gm*Rd.
.subckt pair_only inp inn outp outn vtune ibias vdd vss
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp outn inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn outp inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtp srcp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6
xmtn srcn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6
xrs srcp srcn vss sky130_fd_pr__res_high_po w=3 l=5.67
xrdp vdd outp vss sky130_fd_pr__res_high_po w=3 l=4.5
xrdn vdd outn vss sky130_fd_pr__res_high_po w=3 l=4.5
xcfp inp outn sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
xcfn inn outp sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
xccp inp varp sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21
xccn inn varn sky130_fd_pr__cap_mim_m3_1 w=21.21 l=21.21
xcvp outn varp vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=14
xcvn outp varn vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=14
xrvp varp vtune vss sky130_fd_pr__res_high_po w=0.35 l=60
xrvn varn vtune vss sky130_fd_pr__res_high_po w=0.35 l=60
cw_outp outp vss 7f
cw_outn outn vss 7f
.ends pair_only

* supplies and bias
vsup vdd 0 {vdd}
ib1 vdd bl 100u
ib2 vdd b1 100u
ib3 vdd b2 100u
ib4 vdd b3 100u
ib5 vdd b4 100u
ib6 vdd b5 100u
ib7 vdd br 100u

* tuning voltage at the 500 ps point at typical (code 36)
vtn vtune 0 1.24

* inputs at the CML mux's common mode, 50 ohm source
vap srcap 0 dc {vdd-0.2} ac 0.5
van srcan 0 dc {vdd-0.2} ac -0.5
rap srcap inap 50
ran srcan inan 50
vbp srcbp 0 dc {vdd-0.35} ac 0.5
vbn srcbn 0 dc {vdd-0.35} ac -0.5
rbp srcbp inbp 50
rbn srcbn inbn 50

* with followers, the delay core's line with its taps loaded
xcore inap inan t0p t0n t2p t2n t4p t4n rinp rinn routp routn vtune bl br vdd 0 delay_core
cl0p t0p 0 20f
cl0n t0n 0 20f
cl2p t2p 0 20f
cl2n t2n 0 20f
cl4p t4p 0 20f
cl4n t4n 0 20f

* idle replica, inputs at the reference buffer's level behind its 5 kohm re-bias, the output
* gate-loaded like the multiplier port
vrep_cm rep_cm 0 {vdd-0.2}
rrep_inp rep_cm rinp 5k
rrep_inn rep_cm rinn 5k
xrep_routp_load 0 routp 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrep_routn_load 0 routn 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* without followers, four pairs and a dummy fifth
xp1 inbp inbn e1p e1n vtune b1 vdd 0 pair_only
xp2 e1p e1n e2p e2n vtune b2 vdd 0 pair_only
xp3 e2p e2n e3p e3n vtune b3 vdd 0 pair_only
xp4 e3p e3n e4p e4n vtune b4 vdd 0 pair_only
xp5 e4p e4n e5p e5n vtune b5 vdd 0 pair_only

.control
set num_threads=1
set width=200
ac lin 20 50e6 1e9
let with_db = db((v(xcore.d4p)-v(xcore.d4n))/(v(inap)-v(inan)))
let without_db = db((v(e4p)-v(e4n))/(v(inbp)-v(inbn)))
let first_without_db = db((v(e1p)-v(e1n))/(v(inbp)-v(inbn)))
let w50 = with_db[0]
let w500 = with_db[9]
let w1g = with_db[19]
let u50 = without_db[0]
let u500 = without_db[9]
let u1g = without_db[19]
let s50 = first_without_db[0]
echo "with_followers_50mhz_db = $&w50"
echo "with_followers_500mhz_db = $&w500"
echo "with_followers_1ghz_db = $&w1g"
echo "without_followers_50mhz_db = $&u50"
echo "without_followers_500mhz_db = $&u500"
echo "without_followers_1ghz_db = $&u1g"
echo "one_unbuffered_stage_50mhz_db = $&s50"
.endc
.end
