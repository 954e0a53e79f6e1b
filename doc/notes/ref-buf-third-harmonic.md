# Reference buffer: third harmonic and amplitude

The reference buffer turns the 500 MHz CMOS bench clock into a near-sine for the replica and the multiplier. A CML pair, fully steered by a complementary CMOS drive, switches 1 mA into 1 kohm loads, and an RC ladder of res_high_po and cap_mim_m3_1 removes the harmonics. The third harmonic must be at least 22 dB below the fundamental at the replica input, because with a linear multiplier it shifts the lock by about 3 ps at that level.

## Two poles were not enough at ff

A square wave carries its third harmonic 9.5 dB below the fundamental, and each pole well below 500 MHz takes at most another 9.5 dB off it. The fast corner has the lowest RC products, so it sets the margin. These runs load the buffer with one ap_stage and 20 fF (amplitude is the fundamental, peak differential).

| Filter | HD3 tt (dB) | HD3 ss (dB) | HD3 ff (dB) | Amplitude tt (mV) |
|---|---|---|---|---|
| 0.5 mA, 500 fF on 1 kohm, then 2 kohm and 250 fF | -24.6 | -25.7 | -23.2 | 142 |
| 0.5 mA, 650 fF on 1 kohm, then 2 kohm and 320 fF | -25.7 | -26.5 | -24.5 | 101 |
| 0.5 mA, three poles near 400 MHz | -28.7 | | -26.4 | 91 |

Lowering two poles cost amplitude faster than it gained rejection, so a third section was added.

## Amplitude and common mode

With resistor loads to vdd the output common mode is vdd minus half the swing, so a 0.5 V swing was the most that kept the replica near the CML mux's level of vdd - 0.2 V. That left about 90 mV of fundamental, which the multiplier turns into too little signal against its own offset (see the multiplier note). The limiter now switches 1 mA for a 1 V swing, and the output is coupled through 1 pF and re-biased to vdd - 0.2 V.

| Output bias resistor | HD3 tt (dB) | HD3 ss (dB) | HD3 ff (dB) | Amplitude tt / ss / ff (mV) | Common mode tt / ss / ff (V) |
|---|---|---|---|---|---|
| 40 kohm | -28.4 | -29.2 | -26.4 | 158 / 114 / 205 | 1.59 / 1.46 / 1.71 |
| 2 kohm | -26.7 | | -23.9 | 125 / - / 149 | |
| 5 kohm, as built | -27.9 | -29.9 | -25.3 | 148 / 110 / 185 | 1.59 / 1.46 / 1.71 |

The bias resistor sets how fast the coupling recovers when the clock starts. With 40 kohm a loop bench had to wait well over 100 ns before the multiplier forgot the start, and 2 kohm loaded the last pole too much at ff. With 5 kohm the coupling recovers in about 6 ns.

## Design bench figures

`benches/blocks/ref_buf_tb.spice` loads the buffer with the replica and the multiplier, as in the loop, and takes the harmonics from ten periods after 40 ns. Schematic with estimated wire loads:

| Corner | hd3_db | Amplitude (mV, peak differential) | Common mode (V) | Current (mA) |
|---|---|---|---|---|
| tt_025C_1v80 | -28.0 | 144 | 1.59 | 1.15 |
| ss_100C_1v71 | -30.0 | 107 | 1.46 | 1.13 |
| ff_n40C_1v89 | -25.4 | 181 | 1.71 | 1.18 |

## Start from a static clock

From a static clock the limiter is fully steered to one side, so the coupling capacitors start half a swing away from their running average. In a loop bench that start put 25 mV on the multiplier output 10 ns in, still 3.6 mV at 50 ns. The loop benches therefore set the ladder nodes to vdd - 0.5 V in the operating point (`.ic`), which leaves about 1 mV at 10 ns and nothing measurable at 50 ns. In the lane the clock runs before training, so only the power-up sees this start.
