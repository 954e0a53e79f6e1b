Reference buffer: third harmonic, amplitude and common mode at the replica input
.include ../../build/corners/tt_025C_1v80.spice
.include ../../analog/bias.spice
.include ../../analog/tune_dac.spice
.include ../../analog/ap_stage.spice
.include ../../analog/delay_core.spice
.include ../../analog/ref_buf.spice
.include ../../analog/gilbert.spice

* supplies, the buffer on its own for its current
vref vdd_ref 0 {vdd}
vvdd vdd 0 {vdd}
iref vdd iref 100u

* bias, unused outputs into diode loads
xbias iref ib_clk ib_mux ib_core ib_pre ib_main ib_post ib_drv ib_dac ib_ref ib_mult
+ ib_dcc vcm vdd 0 bias
xl1 ib_clk ib_clk 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2 ib_mux ib_mux 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl4 ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl5 ib_main ib_main 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl6 ib_post ib_post 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl7 ib_drv ib_drv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl8 ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tuning DAC at mid code
rc0 c0 0 50
rc1 c1 0 50
rc2 c2 0 50
rc3 c3 0 50
rc4 c4 0 50
rc5 c5 vdd 50
rh half 0 50
xdac c0 c1 c2 c3 c4 c5 half vcm vtune ib_dac vdd 0 tune_dac

* 500 MHz bench clock behind 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 950p 2n)
rclk clk_src clk500 50

* buffer with its loads, the delay core's replica and the multiplier's reference port
xref clk500 refp refn ib_ref vdd_ref 0 ref_buf
xcore linep linen t0p t0n t2p t2n t4p t4n refp refn repp repn vtune ib_core vdd 0 delay_core
xmult refp refn repp repn 0 dllp dlln ib_mult vdd 0 gilbert
cw_refp refp 0 10f
cw_refn refn 0 10f

* idle line, inputs at the CML mux's level behind its 270 ohm loads, the taps gate-loaded like
* the pre-driver inputs
vline_cm line_cm 0 {vdd-0.2}
rline_inp line_cm linep 270
rline_inn line_cm linen 270
xline_t0p_load 0 t0p 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xline_t0n_load 0 t0n 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xline_t2p_load 0 t2p 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xline_t2n_load 0 t2n 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xline_t4p_load 0 t4p 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xline_t4n_load 0 t4n 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* The varactor's model overflows cosh in the direct operating point, so source stepping finds it.
.control
set num_threads=1
option noopiter
option gminsteps=0
tran 10p 60n 40n
linearize
let ref_ma = -1000 * mean(i(vref))
let vd = v(refp) - v(refn)
let count = length(vd)
let window = vd[0,count-2]
let phase = 2 * pi * 500e6 * time[0,count-2]
let c1 = 2 * mean(window * cos(phase))
let s1 = 2 * mean(window * sin(phase))
let c3 = 2 * mean(window * cos(3 * phase))
let s3 = 2 * mean(window * sin(3 * phase))
let amplitude = sqrt(c1 * c1 + s1 * s1)
let third = sqrt(c3 * c3 + s3 * s3)
let hd3_db = 20 * log10(third / amplitude)
let amplitude_mv = 1000 * amplitude
let cm_v = mean((v(refp) + v(refn)) / 2)
echo hd3_db = $&hd3_db
echo amplitude_mv = $&amplitude_mv
echo cm_v = $&cm_v
echo ref_ma = $&ref_ma
.endc
.end
