# wimsar

wimsar is an 8-bit, 10 MS/s differential SAR ADC hard block in SKY130 for the I/Q baseband of a low-power radio
receiver. It runs from 1.62 to 1.98 V over -40 to 85 C, converts a 2.4 V differential full scale set by a 1.2 V
reference, and takes twelve cycles of a 120 MHz clock a conversion. Its comparator is a double-tail design whose
PMOS preamplifier is cut off by a timer near its peak differential gain, instead of running until its output
common mode trips the latch. The timer is a current-starved delay line whose first stage copies one half of the
preamplifier, with its starving pair gated by the comparator inputs, so its delay shrinks with the input common
mode just as the preamplifier's time to peak gain does. Monotonic downward switching moves that common mode from
0.6 V toward ground over a conversion.

```
 VINP --[TG]--+-- TOPP ---------+                          +-- DATA[7:0], DONE
  boot cap -->| 127 Cu MIM      +--> comparator --> DEC --> sar_logic (SystemVerilog, d_cosim)
              | drivers @ VREF  |    preamp + latch        |   +-- SAMPLE, BOOST --> TGs
 VINN --[TG]--+-- TOPN ---------+    cut-off timer <- CLKC |   +-- DACP[6:0], DACN[6:0] --> drivers
                                                           +-- CMP_EN
```

The whole converter is simulated as transistors in ngspice, with the SAR logic compiled by Verilator and run
inside the simulation through d_cosim. comparator_core and cutoff_timer are drawn in Magic, and every bench
simulates their C-only extraction.

## Results

Every figure below is printed by `signoff run signoff/wimsar.toml` at the specification's corners: tt (1.8 V,
27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, low). The netlist
column says what was simulated: "extracted" means the extracted comparator_core and cutoff_timer with the other
blocks as schematics, "schematic" means schematics with estimated wire loads. signoff's own table calls every row
"schematic"; the run folders show the extracted netlists. Rows marked open are on signoff/pending.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| Ten conversions, first after reset included, worst error (LSB) | 2 | 1 | 0 | 1 | extracted | met |
| Comparator offset sigma, Vcm 0.6 / 0.15 (mV, 30 samples) | 6 | 2.99 / 3.93 | 2.95 / 3.88 | 3.61 / 4.55 | extracted | met |
| Offset sigma, Vcm 0.075 / 0.005 (mV, 10 samples) | 6 | 5.25 / 5.40 | 5.34 / 5.62 | 5.91 / 6.04 | extracted | open |
| Offset shift from Vcm 0.6 to 0.15 / 0.075 / 0.005 (mV sigma, 30 samples) | 3.75 | 1.32 / 1.48 / 1.61 | 1.73 / 2.01 / 2.33 | 1.06 / 1.24 / 1.38 | extracted | met |
| Cut-off timing, O1 difference at the cut over the held-open peak | at least 0.9 | 3.21 to 3.53 | 2.01 to 2.66 | 3.75 to 3.79 | extracted | met |
| Decision time, 1 mV beyond offset (ns, 30 samples) | 3 | | 2.90 | | extracted | met |
| Energy ratio, Vcm 0.6 / 0.15 | 0.75 | 0.743 / 0.657 | | | extracted | met |
| Analog power at 10 MS/s (uW) | 150 | 147.7 | | | extracted | met |
| Input-referred noise, .noise estimate, Vcm 0.6 / 0.15 (mV rms) | 1.5 | 0.43 / 0.57 | 0.20 / 0.32 | 0.72 / 0.87 | extracted | met |
| Switch on-resistance spread (ohm) | 100 | 10.9 | 14.7 | 10.4 (20.0 at 1.62 V) | schematic | met |
| Sampled -1 dBFS tone at 4.84 MHz, SNDR (dB) | at least 58 | 75.9 | 74.7 | 77.5 (74.0 at 1.62 V) | schematic | met |
| Largest switch device voltage over VDD, track start / hold edge | 1 | 1.026 / 1.035 | 1.032 / 1.082 | 1.027 / 1.027 | schematic | open |
| Hold droop over 75 ns (LSB) | 0.25 | 0.0001 | 0.000004 | 0.017 | schematic | met |
| DAC settling 3 ns after the MSB step, fall / rise (LSB) | 0.25 | 0.002 / 0.0004 | 0.029 / 0.005 | 0.002 / 0.0001 | schematic | met |
| Array capacitance a side (pF) | 4 | 3.863 | | | schematic | met |
| Top-plate parasitic a side, switch charge included (fF) | 53 | 47.1 | 49.8 | 45.4 | schematic | met |
| CLK to MSB driver input, routed logic delay in d_cosim (ns) | 1.17 | 1.911 | 2.125 | 1.867 | extracted | open |
| SNDR on the model, logic flow, model agreement | | | | | | not built |

The stretch energy ratio of 0.5 is missed (0.657 at best). The comparator draws 1054 fJ a decision at Vcm 0.6 and
1079 fJ at 0.15 against 1418 and 1641 fJ for its held-open variant; VREF takes 3.39 pJ a conversion and VDD
113.8 uW. The crossings of the specification's ranges are in doc/crossings.md.

The noise row is a .noise estimate, as ngspice has no periodic noise analysis; the specification asks for it on
the schematic, and it now runs on the extracted core, because signoff simulates a drawn cell's extraction in every
bench. The drawn cells' own configurations add a decision time of the core alone with its tail held open (at most
3 ns; 2.03 ns at slow), the timer's delay (at most 3 ns) and its fall with the common mode (delay at Vcm 0.005 over
that at 0.6, at most 0.95), DRC, LVS and a planted layout fault.

Outside the table, `make tone` converts 64 samples of a -1 dBFS tone at 4.84 MHz (bin 31 of 64) on the whole
converter as transistors. The 64 codes give an SNDR of 48.9 dB at tt and 49.0 dB at slow, against 48.9 and 49.5 dB
for an ideal 8-bit quantiser fed the same 64 inputs. With only 64 codes the ideal figure moves by about 2 dB with
the sampling phase, so we compare against it and not against 6.02 N + 1.76 dB. The decision time grows at low common mode. At slow the
nominal comparator takes 3.63 ns for a rising decision 1 mV beyond its offset at Vcm 0.3 V, and none arrives within
the bench's 4 ns window at 0.15 V and below, while the falling decisions stay near 2.5 ns. The decision row is
specified at Vcm 0.6 V only. The curves are in doc/, each titled with the run that made it.

Run times at one corner on one core (`signoff sim` under `time`, CPU time): conversion 3.3 minutes, track 5.3
minutes, power 2.4 minutes, switch 1.9 minutes, cdac 69 s, dac_settle 34 s, offset about 3 s and offset_shift about
11 s a sample, decision about 4 s a sample, cutoff 6 s, energy 5 s, noise 2 s, core 4 s and timer 2 s. A tone
chunk of eight conversions takes 3.3 to 4 minutes at tt and 3.4 to 5.5 minutes at slow, and `make tone` takes
25 minutes with three chunks at a time. The whole of
`.ci/run` on a clean clone took 12 minutes on 8 cores (`make test` 722 s), and its figures equal those in the table.

## Blocks

| Block | Source | Contents |
|---|---|---|
| comparator_core | xschem/comparator_core.sch, layout/comparator_core.tcl | lvt PMOS input pair (20/0.75, nf 4, well on VDD) as a common-centroid ABBA/BAAB quad with dummies, hvt tail (5/0.15, two fingers) that STOP turns off through its gate, NMOS reset and 2.8 x 2.8 um MIM on O1P and O1N, STOP-driven gates that isolate O1 from the pair, 2.7 x 2.7 um kick MIM from STOP onto each O1, NMOS-input latch with PMOS reset |
| cutoff_timer | xschem/cutoff_timer.sch, layout/cutoff_timer.tcl | current-starved delay line started by the evaluation edge; its first stage copies a preamplifier half, with the starving lvt pair gated by INP and INN; output STOP |
| comparator | xschem/comparator.sch | core, timer, local clock buffer and a NAND set-reset latch holding DEC, in kit cells |
| comparator_open | cells/comparator_open.spice | the held-open variant for the energy comparison: STOP tied low and no timer |
| sample_switch | cells/sample_switch.spice | bootstrapped lvt NMOS (10 um, 11 x 11 um boot MIM), plainly driven in cycle 0 and boosted from edge 1, cascoded gate pull-down, minimum lvt PMOS |
| dac_driver | cells/dac_driver.spice | unit inverter from VREF, lvt pull-up in an n-well at VREF |
| cdac, dac_side | cells/cdac.spice, cells/dac_side.spice | 127 cap_mim_m3_1 units of 3.75 x 3.75 um a side in groups of 64 to 1, one driver a unit; typed out by cells/cdac.py |
| vref_decap | cells/vref_decap.spice | VREF decoupling, twelve nfet_01v8 gates of 50 x 4 um, about 20 pF |
| sar_adc | cells/sar_adc.spice | top level: both sides, comparator, kit interface cells, VREF decoupling, d_cosim and its bridges |
| sar_logic | rtl/sar_logic.sv, rtl/sar_cosim.sv | SAR sequencer and its one-vector wrapper for d_cosim |

The three comparator schematics are drawn in xschem, and doc/ holds a picture of each. The layout scripts place
the kit's devices with Magic's generators and wire them by hand-assigned tracks, with the helpers in
layout/draw.tcl; `make layouts` writes their GDS to build/layout.

## Building and testing

The project needs ngspice 45 with d_cosim, xschem, Magic, Verilator, Icarus Verilog, Python 3 with pytest, the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a `SIGNOFF PASS` verdict from
`signoff` is signed off; `SIGNOFF OPEN` means every failure is on the list in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the xschem netlists, the array, the layouts and the Verilator library, then runs the ten conversions at tt and prints each code beside its ideal code |
| `make test` | the measurement tests (`pytest tests`) and `signoff run` on each configuration in signoff/ |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (crossings/crossings.toml), outside CI; results in doc/crossings.md |
| `make tone` | 64 transistor conversions of a -1 dBFS tone at tt and slow as eight decks of eight conversions (tone/tone.toml), outside CI; writes build/tone/CORNER/codes.txt and prints its SNDR |
| `make plots` | the layout pictures and the measured curves in doc/, each from its own run; the codes plot reads the tt record of `make tone` |
| `signoff sim signoff/wimsar.toml BENCH --corner tt` | one bench at one corner, while designing |

CI runs `.ci/run`, which installs what it needs and runs `make test`.

## Open items

signoff/pending lists every row that is not met yet and every part of the specification that is not built yet,
each with its reason and best figure. CI prints it.

## Documents

- doc/datasheet.md: the interface and operating conditions for the integrator.
- doc/design_review.rst: the faults found in the plan and in the first converter, each with its test and result.
- doc/failures.md: design failures met on the way, with cause and fix.
- doc/crossings.md: the blocks at the crossings of the specification's ranges.
