bias testbench, every output into its consumer's diode, compliance and start-up
.include ../../build/corners/tt_025C_1v80.spice
.include ../../analog/bias.spice

vsupply vdd 0 {vdd}
iref vdd iref 100u

xbias iref ib_clk ib_mux ib_core ib_pre ib_main ib_post ib_drv ib_dac ib_ref ib_mult
+ ib_dcc vcm vdd 0 bias

* consumer diodes, each behind a meter
* ref_buf, gilbert and dcc get the stage diode until those blocks fix their own.
vm_clk ib_clk load_clk 0
xd_clk load_clk load_clk 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
vm_mux ib_mux load_mux 0
xd_mux load_mux load_mux 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
vm_core ib_core load_core 0
xd_core load_core load_core 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vm_pre ib_pre load_pre 0
xd_pre load_pre load_pre 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
vm_main ib_main load_main 0
xd_main load_main load_main 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
vm_post ib_post load_post 0
xd_post load_post load_post 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
vm_drv ib_drv load_drv 0
xd_drv load_drv load_drv drv_source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd_drvs drv_source vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_dac ib_dac load_dac 0
xd_dac load_dac load_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50
vm_ref ib_ref load_ref 0
xd_ref load_ref load_ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vm_mult ib_mult load_mult 0
xd_mult load_mult load_mult 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vm_dcc ib_dcc load_dcc 0
xd_dcc load_dcc load_dcc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up from the zero-current state of the constant-gm cell
* The transient starts from an operating point with these nodes held at the off state, then
* releases them.
.ic v(xbias.gmp)={vdd} v(xbias.gmk)={vdd} v(xbias.gmn)=0 v(xbias.gmrb)=0

* vcm load, the tuning DAC at mid code
xrdac vcm dac_node 0 sky130_fd_pr__res_high_po w=1 l=2.12
idac dac_node 0 126u

.control
set num_threads=1

* start-up
tran 10n 4u
meas tran startup_core find i(vm_core) at=4u
let startup_core = 1e6*startup_core
meas tran startup_clk find i(vm_clk) at=4u
let startup_clk = 1e6*startup_clk
set startup_core_ua = "$&startup_core"
set startup_clk_ua = "$&startup_clk"

* operating point
op
let ib_clk = 1e6*i(vm_clk)
let ib_mux = 1e6*i(vm_mux)
let ib_core = 1e6*i(vm_core)
let ib_pre = 1e6*i(vm_pre)
let ib_main = 1e6*i(vm_main)
let ib_post = 1e6*i(vm_post)
let ib_drv = 1e6*i(vm_drv)
let ib_dac = 1e6*i(vm_dac)
let ib_ref = 1e6*i(vm_ref)
let ib_mult = 1e6*i(vm_mult)
let ib_dcc = 1e6*i(vm_dcc)
let outputs = vector(10)
let outputs[0] = ib_clk
let outputs[1] = ib_mux
let outputs[2] = ib_pre
let outputs[3] = ib_main
let outputs[4] = ib_post
let outputs[5] = ib_drv
let outputs[6] = ib_dac
let outputs[7] = ib_ref
let outputs[8] = ib_mult
let outputs[9] = ib_dcc
let error_pct = abs(outputs - 100)
let worst = vecmax(error_pct)
echo "ib_clk_ua = $&ib_clk"
echo "ib_mux_ua = $&ib_mux"
echo "ib_core_ua = $&ib_core"
echo "ib_pre_ua = $&ib_pre"
echo "ib_main_ua = $&ib_main"
echo "ib_post_ua = $&ib_post"
echo "ib_drv_ua = $&ib_drv"
echo "ib_dac_ua = $&ib_dac"
echo "ib_ref_ua = $&ib_ref"
echo "ib_mult_ua = $&ib_mult"
echo "ib_dcc_ua = $&ib_dcc"
echo "mirror_worst_error_pct = $&worst"
echo "load_clk_v = $&v(load_clk)"
echo "load_drv_v = $&v(load_drv)"
echo "load_dac_v = $&v(load_dac)"
echo "load_pre_v = $&v(load_pre)"
echo "vcm_v = $&v(vcm)"
echo "iref_v = $&v(iref)"
echo "startup_node_v = $&v(xbias.start)"
let supply_ua = -1e6*i(vsupply)
echo "supply_ua = $&supply_ua"

* compliance, output voltage from 0.3 V below to 0.3 V above the diode
dc vm_mult -0.3 0.3 0.05
let mult_low = 1e6*vecmin(i(vm_mult))
let mult_high = 1e6*vecmax(i(vm_mult))
echo "mult_compliance_min_ua = $&mult_low"
echo "mult_compliance_max_ua = $&mult_high"
dc vm_core -0.3 0.3 0.05
let core_low = 1e6*vecmin(i(vm_core))
let core_high = 1e6*vecmax(i(vm_core))
echo "core_compliance_min_ua = $&core_low"
echo "core_compliance_max_ua = $&core_high"

echo "startup_core_ua = $startup_core_ua"
echo "startup_clk_ua = $startup_clk_ua"
.endc
.end
