dewtap driver: presets P0 and P3 into the bench load, launch amplitude, pad capacitance

.param code_pre=0 code_main=32 code_post=0
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* lane bias from the 100 uA reference
iref vdd iref 100u
xbias iref ib_clk ib_mux ib_core bias_pre bias_main bias_post bias_driver ib_dac ib_ref ib_mult
+ ib_dcc vcm vdd vss bias

* delay-line taps at 2 Gb/s, 1.0 V common mode, 400 mVppd, 50 ps edges behind 50 ohm
* pattern, sent twice: ten ones, ten zeros, 10101010, 11001100

* pre tap, one UI early
vsource_prep pre_sourcep vss pwl(
+ 0p 1.1 5475p 1.1 5525p 0.9 10475p 0.9 10525p 1.1 10975p 1.1 11025p 0.9 11475p 0.9
+ 11525p 1.1 11975p 1.1 12025p 0.9 12475p 0.9 12525p 1.1 12975p 1.1 13025p 0.9 13475p 0.9
+ 13525p 1.1 13975p 1.1 14025p 0.9 14475p 0.9 14525p 1.1 15475p 1.1 15525p 0.9 16475p 0.9
+ 16525p 1.1 17475p 1.1 17525p 0.9 18475p 0.9 18525p 1.1 23475p 1.1 23525p 0.9 28475p 0.9
+ 28525p 1.1 28975p 1.1 29025p 0.9 29475p 0.9 29525p 1.1 29975p 1.1 30025p 0.9 30475p 0.9
+ 30525p 1.1 30975p 1.1 31025p 0.9 31475p 0.9 31525p 1.1 31975p 1.1 32025p 0.9 32475p 0.9
+ 32525p 1.1 33475p 1.1 33525p 0.9 34475p 0.9 34525p 1.1 35475p 1.1 35525p 0.9)
vsource_pren pre_sourcen vss pwl(
+ 0p 0.9 5475p 0.9 5525p 1.1 10475p 1.1 10525p 0.9 10975p 0.9 11025p 1.1 11475p 1.1
+ 11525p 0.9 11975p 0.9 12025p 1.1 12475p 1.1 12525p 0.9 12975p 0.9 13025p 1.1 13475p 1.1
+ 13525p 0.9 13975p 0.9 14025p 1.1 14475p 1.1 14525p 0.9 15475p 0.9 15525p 1.1 16475p 1.1
+ 16525p 0.9 17475p 0.9 17525p 1.1 18475p 1.1 18525p 0.9 23475p 0.9 23525p 1.1 28475p 1.1
+ 28525p 0.9 28975p 0.9 29025p 1.1 29475p 1.1 29525p 0.9 29975p 0.9 30025p 1.1 30475p 1.1
+ 30525p 0.9 30975p 0.9 31025p 1.1 31475p 1.1 31525p 0.9 31975p 0.9 32025p 1.1 32475p 1.1
+ 32525p 0.9 33475p 0.9 33525p 1.1 34475p 1.1 34525p 0.9 35475p 0.9 35525p 1.1)
rsource_prep pre_sourcep pre_inp 50
rsource_pren pre_sourcen pre_inn 50

* main tap
vsource_mainp main_sourcep vss pwl(
+ 0p 1.1 5975p 1.1 6025p 0.9 10975p 0.9 11025p 1.1 11475p 1.1 11525p 0.9 11975p 0.9
+ 12025p 1.1 12475p 1.1 12525p 0.9 12975p 0.9 13025p 1.1 13475p 1.1 13525p 0.9 13975p 0.9
+ 14025p 1.1 14475p 1.1 14525p 0.9 14975p 0.9 15025p 1.1 15975p 1.1 16025p 0.9 16975p 0.9
+ 17025p 1.1 17975p 1.1 18025p 0.9 18975p 0.9 19025p 1.1 23975p 1.1 24025p 0.9 28975p 0.9
+ 29025p 1.1 29475p 1.1 29525p 0.9 29975p 0.9 30025p 1.1 30475p 1.1 30525p 0.9 30975p 0.9
+ 31025p 1.1 31475p 1.1 31525p 0.9 31975p 0.9 32025p 1.1 32475p 1.1 32525p 0.9 32975p 0.9
+ 33025p 1.1 33975p 1.1 34025p 0.9 34975p 0.9 35025p 1.1 35975p 1.1 36025p 0.9)
vsource_mainn main_sourcen vss pwl(
+ 0p 0.9 5975p 0.9 6025p 1.1 10975p 1.1 11025p 0.9 11475p 0.9 11525p 1.1 11975p 1.1
+ 12025p 0.9 12475p 0.9 12525p 1.1 12975p 1.1 13025p 0.9 13475p 0.9 13525p 1.1 13975p 1.1
+ 14025p 0.9 14475p 0.9 14525p 1.1 14975p 1.1 15025p 0.9 15975p 0.9 16025p 1.1 16975p 1.1
+ 17025p 0.9 17975p 0.9 18025p 1.1 18975p 1.1 19025p 0.9 23975p 0.9 24025p 1.1 28975p 1.1
+ 29025p 0.9 29475p 0.9 29525p 1.1 29975p 1.1 30025p 0.9 30475p 0.9 30525p 1.1 30975p 1.1
+ 31025p 0.9 31475p 0.9 31525p 1.1 31975p 1.1 32025p 0.9 32475p 0.9 32525p 1.1 32975p 1.1
+ 33025p 0.9 33975p 0.9 34025p 1.1 34975p 1.1 35025p 0.9 35975p 0.9 36025p 1.1)
rsource_mainp main_sourcep main_inp 50
rsource_mainn main_sourcen main_inn 50

* post tap, one UI late
vsource_postp post_sourcep vss pwl(
+ 0p 1.1 6475p 1.1 6525p 0.9 11475p 0.9 11525p 1.1 11975p 1.1 12025p 0.9 12475p 0.9
+ 12525p 1.1 12975p 1.1 13025p 0.9 13475p 0.9 13525p 1.1 13975p 1.1 14025p 0.9 14475p 0.9
+ 14525p 1.1 14975p 1.1 15025p 0.9 15475p 0.9 15525p 1.1 16475p 1.1 16525p 0.9 17475p 0.9
+ 17525p 1.1 18475p 1.1 18525p 0.9 19475p 0.9 19525p 1.1 24475p 1.1 24525p 0.9 29475p 0.9
+ 29525p 1.1 29975p 1.1 30025p 0.9 30475p 0.9 30525p 1.1 30975p 1.1 31025p 0.9 31475p 0.9
+ 31525p 1.1 31975p 1.1 32025p 0.9 32475p 0.9 32525p 1.1 32975p 1.1 33025p 0.9 33475p 0.9
+ 33525p 1.1 34475p 1.1 34525p 0.9 35475p 0.9 35525p 1.1 36475p 1.1 36525p 0.9)
vsource_postn post_sourcen vss pwl(
+ 0p 0.9 6475p 0.9 6525p 1.1 11475p 1.1 11525p 0.9 11975p 0.9 12025p 1.1 12475p 1.1
+ 12525p 0.9 12975p 0.9 13025p 1.1 13475p 1.1 13525p 0.9 13975p 0.9 14025p 1.1 14475p 1.1
+ 14525p 0.9 14975p 0.9 15025p 1.1 15475p 1.1 15525p 0.9 16475p 0.9 16525p 1.1 17475p 1.1
+ 17525p 0.9 18475p 0.9 18525p 1.1 19475p 1.1 19525p 0.9 24475p 0.9 24525p 1.1 29475p 1.1
+ 29525p 0.9 29975p 0.9 30025p 1.1 30475p 1.1 30525p 0.9 30975p 0.9 31025p 1.1 31475p 1.1
+ 31525p 0.9 31975p 0.9 32025p 1.1 32475p 1.1 32525p 0.9 32975p 0.9 33025p 1.1 33475p 1.1
+ 33525p 0.9 34475p 0.9 34525p 1.1 35475p 1.1 35525p 0.9 36475p 0.9 36525p 1.1)
rsource_postp post_sourcep post_inp 50
rsource_postn post_sourcen post_inn 50

* pre-drivers
xpredrv_pre pre_inp pre_inn prep pren bias_pre vdd vss predrv units=8
xpredrv_main main_inp main_inn mainp mainn bias_main vdd vss predrv units=32
xpredrv_post post_inp post_inn postp postn bias_post vdd vss predrv units=16

* segment codes
vpre0 pre0 vss {vdd*bit(code_pre, 0)}
vpre1 pre1 vss {vdd*bit(code_pre, 1)}
vpre2 pre2 vss {vdd*bit(code_pre, 2)}
vmain0 main0 vss {vdd*bit(code_main, 0)}
vmain1 main1 vss {vdd*bit(code_main, 1)}
vmain2 main2 vss {vdd*bit(code_main, 2)}
vmain3 main3 vss {vdd*bit(code_main, 3)}
vmain4 main4 vss {vdd*bit(code_main, 4)}
vmain5 main5 vss {vdd*bit(code_main, 5)}
vpost0 post0 vss {vdd*bit(code_post, 0)}
vpost1 post1 vss {vdd*bit(code_post, 1)}
vpost2 post2 vss {vdd*bit(code_post, 2)}
vpost3 post3 vss {vdd*bit(code_post, 3)}

* driver
xdriver prep pren mainp mainn postp postn pre0 pre1 pre2 main0 main1 main2 main3 main4 main5
+ post0 post1 post2 post3 txp txn bias_driver vdd vss driver

* pads, each behind a zero-volt sense source for the AC run
vsense_p txp padp 0
vsense_n txn padn 0
xpad_p padp vdd vss pad_esd
xpad_n padn vdd vss pad_esd
iprobe_p vss txp dc 0 ac 1m
iprobe_n vss txn dc 0 ac 1m

* bench load
rload txp txn 100

.control
set num_threads=1

* pad capacitance at the operating point, smaller side
ac lin 1 1e9 1e9
let cap_p = 1e15*imag(i(vsense_p)/v(padp))/(2*pi*1e9)
let cap_n = 1e15*imag(i(vsense_n)/v(padn))/(2*pi*1e9)
if cap_n < cap_p
  set pad_cap = "$&cap_n"
else
  set pad_cap = "$&cap_p"
end

* Each figure compares the first bit of a ten-bit run with the run's sixth bit, on the second pass of
* the pattern.

* P0, flat
tran 2p 37n
let vdiff = v(txp) - v(txn)
meas tran cross_rise when vdiff=0 rise=1 from=18.5n > /dev/null
meas tran cross_fall when vdiff=0 fall=1 from=23.5n > /dev/null
let first_rise = cross_rise + 250p
let first_fall = cross_fall + 250p
let settled_run_high = cross_fall - 2250p
let settled_run_low = cross_fall + 2750p
meas tran first_high find vdiff at=$&first_rise > /dev/null
meas tran first_low find vdiff at=$&first_fall > /dev/null
meas tran settled_high find vdiff at=$&settled_run_high > /dev/null
meas tran settled_low find vdiff at=$&settled_run_low > /dev/null
let deemphasis = 20*log10((first_high - first_low)/(settled_high - settled_low))
set deemphasis_off = "$&deemphasis"
let launch = 1000*(settled_high - settled_low)
set launch_mvppd = "$&launch"

* P3, strongest post-cursor
alterparam code_main=22
alterparam code_post=10
reset
tran 2p 37n
let vdiff = v(txp) - v(txn)
meas tran cross_rise when vdiff=0 rise=1 from=18.5n > /dev/null
meas tran cross_fall when vdiff=0 fall=1 from=23.5n > /dev/null
let first_rise = cross_rise + 250p
let first_fall = cross_fall + 250p
let settled_run_high = cross_fall - 2250p
let settled_run_low = cross_fall + 2750p
meas tran first_high find vdiff at=$&first_rise > /dev/null
meas tran first_low find vdiff at=$&first_fall > /dev/null
meas tran settled_high find vdiff at=$&settled_run_high > /dev/null
meas tran settled_low find vdiff at=$&settled_run_low > /dev/null
let deemphasis = 20*log10((first_high - first_low)/(settled_high - settled_low))
set deemphasis_max = "$&deemphasis"

echo "deemphasis_off_db = $deemphasis_off"
echo "deemphasis_max_db = $deemphasis_max"
echo "pad_cap_ff = $pad_cap"
echo "launch_mvppd = $launch_mvppd"
.endc

.end
