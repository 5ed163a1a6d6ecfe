# Crossings

The specification's corners pair slow devices with low supply, cold and high passives, and fast devices with high
supply, heat and low passives. The three crossings below break those pairings, and each block's shortest bench was
run once at each of them with `make crossings` (`signoff sim crossings/crossings.toml BENCH --corner C`), outside CI.
comparator_core and cutoff_timer are their extracted layouts, and the other blocks are schematics with estimated
wire loads. Every row is held to its usual limit here, including rows that the specification states at one corner
only, so a miss of such a row is recorded but binds nothing.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_cold_passives_low | ss | 1.62 V | -40 C | low |
| fast_hot_passives_high | ff | 1.98 V | 85 C | high |

## Results

| Bench and figure | Limit | fast_hot_low_supply | slow_cold_passives_low | fast_hot_passives_high |
|---|---|---|---|---|
| conversion, worst error (LSB) | 2 | 1 | 1 | 1 |
| conversion, CLK to MSB driver input (ns) | 1.17 | 0.53 | 0.64 | 0.47 |
| energy, ratio at Vcm 0.6 / 0.15 | 0.75 (tt only) | 0.730 / 0.631 | 0.898 / 0.703 | 0.674 / 0.607 |
| cutoff, cut-off timing, lowest of four Vcm | at least 0.9 | 3.54 | 2.21 | 3.69 |
| noise, Vcm 0.6 / 0.15 (mV rms, .noise estimate) | 1.5 | 0.51 / 0.67 | 0.20 / 0.33 | 0.69 / 0.82 |
| switch, on-resistance spread (ohm) | 100 | 20.0 | 18.4 | 8.5 |
| switch, hold droop (LSB) | 0.25 | 0.017 | 0.00001 | 0.012 |
| switch, device voltage over VDD at track start / hold edge | 1 | 1.026 / 1.034 | 1.032 / 1.051 | 1.028 / 1.046 |
| track, SNDR of the sampled tone (dB) | at least 58 | 74.0 | 75.2 | 77.4 |
| dac_settle, fall / rise error (LSB) | 0.25 | 0.0003 / 0.0001 | 0.0005 / 0.0006 | 0.0013 / 0.0005 |
| cdac, array a side (pF) | 4 (nominal only) | 3.27 | 3.27 | 4.52 |
| cdac, top-plate parasitic (fF) | 53 | 47.4 | 49.9 | 45.3 |

Every block works at every crossing: each conversion is within 1 LSB, and every row of these benches that binds at
all corners holds, except the switch stress rows, which miss here by about the same amounts as at the corners
(signoff/pending). The conversions take DEC through d_cosim, which has no setup time. At slow_cold_passives_low the
latest DEC settles 0.015 ns after the CLK edge that takes it, where the routed logic needs it 0.564 ns before, so
DEC reaches the logic after its setup time there, as at slow (dec_setup_margin -0.579 ns, `signoff sim
crossings/crossings.toml conversion --corner slow_cold_passives_low` on commit 0021eec). The offset, offset-shift and decision benches, which need mismatch runs, were not run here.

Two figures move outside their limits where the limit does not bind. The energy ratio at Vcm 0.6 V reaches 0.898
at slow_cold_passives_low, against 0.743 at tt, because low passives shrink the O1 capacitors while the timer,
which has no capacitor of its own, keeps its delay, so the preamplifier runs further before the cut. The array
measures 4.52 pF with high capacitors, which is the kit's capacitor spread around the 3.86 pF nominal that the 4 pF
limit is written for.
