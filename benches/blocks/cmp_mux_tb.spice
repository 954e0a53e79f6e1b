Comparator input mux, truth table and gate resistance
.include ../../build/corners/tt_025C_1v80.spice
.include ../../analog/cmp_mux.spice

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* four distinct levels across the input range
vdllp dllp vss 0.9
vdlln dlln vss 1.0
vdccp dccp vss 1.3
vdccn dccn vss 1.4

* controls, CMOS levels
vsel sel vss 0
vzero zero vss 0
vswap swap vss 0

xmux dllp dlln dccp dccn sel zero swap outp outn vdd vss cmp_mux

* Each output sinks 1 uA, so the drop from its input reads the gate resistance in
* kilohms per millivolt.
iload_p outp vss 1u
iload_n outn vss 1u

.control
set num_threads=1
let vhigh = @vvdd[dc]
let levels = vector(4)
let levels[0] = 0.9
let levels[1] = 1.0
let levels[2] = 1.3
let levels[3] = 1.4

* expected outp and outn for sel, zero, swap = 000 ... 111 (indices into levels)
compose want_p values 0 0 0 0 2 3 2 3
compose want_n values 1 1 0 0 3 2 2 3
let wrong = 0
let r_max = 0
let k = 0
while k < 8
  let s = floor(k / 4)
  let z = floor(k / 2) - 2 * s
  let w = k - 4 * s - 2 * z
  let vs = s * vhigh
  let vz = z * vhigh
  let vw = w * vhigh
  alter vsel dc = $&vs
  alter vzero dc = $&vz
  alter vswap dc = $&vw
  op
  let ip = want_p[k]
  let in = want_n[k]
  let drop_p = levels[ip] - v(outp)
  let drop_n = levels[in] - v(outn)
  if abs(drop_p) > 0.02
    let wrong = wrong + 1
  end
  if abs(drop_n) > 0.02
    let wrong = wrong + 1
  end
  let rp = drop_p / 1u / 1000
  let rn = drop_n / 1u / 1000
  if rp > r_max
    let r_max = rp
  end
  if rn > r_max
    let r_max = rn
  end
  echo sel $&s zero $&z swap $&w outp $&v(outp) outn $&v(outn) gate_kohm $&rp $&rn
  let k = k + 1
end
let mux_wrong_outputs = wrong
let mux_gate_kohm_max = r_max
print mux_wrong_outputs mux_gate_kohm_max
.endc
.end
