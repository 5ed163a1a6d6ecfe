# wimsar

wimsar is an 8-bit, 10 MS/s differential SAR ADC hard block in SKY130 for the I/Q baseband of a low-power radio
receiver. It runs from 1.62 to 1.98 V over -40 to 85 C, converts a 2.4 V differential full scale set by a 1.2 V
reference, and takes twelve cycles of a 120 MHz clock a conversion. Its comparator is a double-tail design whose
PMOS preamplifier is cut off by a timer near its peak differential gain, instead of running until its output
common mode trips the latch. The timer is a current-starved delay line whose starving pair is gated by the
comparator inputs, so its delay shrinks with the input common mode just as the preamplifier's time to peak gain
does. Monotonic downward switching moves that common mode from 0.6 V toward ground over a conversion.

```
 VINP --[TG]--+-- TOPP ---------+                          +-- DATA[7:0], DONE
              | 127 Cu MIM      +--> comparator --> DEC --> sar_logic (SystemVerilog, d_cosim)
              | drivers @ VREF  |    preamp + latch        |   +-- SAMPLE --> TGs
 VINN --[TG]--+-- TOPN ---------+    cut-off timer <- CLKC |   +-- DACP[6:0], DACN[6:0] --> drivers
                                                           +-- CMP_EN
```

The whole converter is simulated as transistors in ngspice, with the SAR logic compiled by Verilator and run
inside the simulation through d_cosim.

## Results

Every figure below is from the schematic netlists (no block is drawn yet), as printed by
`signoff run signoff/wimsar.toml` at the specification's corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
resistors and capacitors high) and fast (ff, 1.98 V, 85 C, low). Rows marked open are on signoff/pending.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Ten conversions, worst error (LSB) | 2 | 1 | 1 | 2 | met |
| Comparator offset sigma, Vcm 0.6 / 0.15 (mV, 30 samples) | 6 | 3.96 / 5.18 | 3.73 / 9.74 | 4.03 / 5.30 | open |
| Offset sigma, Vcm 0.075 / 0.005 (mV, 10 samples) | 6 | 4.52 / 5.10 | 15.6 / 23.0 | 4.15 / 4.81 | open |
| Decision time, 1 mV beyond offset (ns, 30 samples) | 3 | | 2.52 | | met |
| Energy ratio, Vcm 0.6 / 0.15 | 0.75 | 0.647 / 0.572 | | | met |
| Analog power at 10 MS/s (uW) | 150 | 141.6 | | | met |
| Input-referred noise, .noise estimate, Vcm 0.6 / 0.15 (mV rms) | 1.5 | 0.22 / 0.36 | 0.11 / 0.19 | 0.42 / 0.65 | met |
| Switch on-resistance spread (ohm) | 100 | 399 | 1792 | 182 (394 at 1.62 V) | open |
| Hold droop over 75 ns (LSB) | 0.25 | 0.00006 | 0.000003 | 0.011 | met |
| DAC settling 3 ns after the MSB step, fall / rise (LSB) | 0.25 | 0.073 / 0.003 | 0.011 / 0 | 0.050 / 0.190 | met |
| Array capacitance a side (pF) | 4 | 3.863 | | | met |
| Top-plate parasitic a side, channel charge included (fF) | 75 | 63.3 | 65.6 | 74.2 | met |
| CLK to MSB driver input (ns) | 1.17 | 0.73 | 0.98 | 0.70 | met |
| SNDR on the model, logic flow, model agreement | | | | | not built |

The stretch energy ratio of 0.5 is missed (0.572 at best). The VREF energy is 3.63 pJ a conversion at tt, and the
comparator draws 0.88 pJ a decision against 1.36 pJ for its held-open variant at Vcm 0.6.

Run times at one corner on one core (`signoff sim` under `time`, CPU time): conversion 3.6 minutes, power 2.1
minutes, offset about 3 s a sample, decision about 4 s a sample, energy 5 s, noise 1.4 s, cdac 30 s, switch 15 s a run and
dac_settle 15 s. The whole of `.ci/run` on a clean clone took 6.0 and 7.7 minutes on 8 cores in two runs, 5.7 and 7.4 of them in
the spec check of `signoff run`.

## Blocks

| Block | Source | Contents |
|---|---|---|
| comparator_core | xschem/comparator_core.sch | lvt PMOS input pair (20/0.75, nf 4) with a clocked lvt tail that STOP turns off through its gate, NMOS reset and 76 fF MIM load on O1P and O1N, STOP-driven gates that isolate O1 from the pair, NMOS-input latch with PMOS reset |
| cutoff_timer | xschem/cutoff_timer.sch | current-starved delay line started by the evaluation edge, starving lvt pair gated by INP and INN, output STOP |
| comparator | xschem/comparator.sch | core, timer, local clock buffer and a NAND set-reset latch holding DEC, in kit cells |
| comparator_open | cells/comparator_open.spice | the held-open variant for the energy comparison: STOP tied low and no timer |
| sample_switch | cells/sample_switch.spice | lvt transmission gate with its own gate drive |
| dac_driver | cells/dac_driver.spice | unit inverter from VREF, lvt pull-up in an n-well at VREF |
| cdac, dac_side | cells/cdac.spice, cells/dac_side.spice | 127 cap_mim_m3_1 units of 3.75 x 3.75 um a side in groups of 64 to 1, one driver a unit; typed out by cells/cdac.py |
| vref_decap | cells/vref_decap.spice | VREF decoupling, twelve nfet_01v8 gates of 50 x 4 um, about 20 pF; also in the cdac and dac_settle benches |
| sar_adc | cells/sar_adc.spice | top level: both sides, comparator, kit interface cells, VREF decoupling, d_cosim and its bridges |
| sar_logic | rtl/sar_logic.sv, rtl/sar_cosim.sv | SAR sequencer and its one-vector wrapper for d_cosim |

The comparator schematics are typed out by xschem/generate.py (`make schematics`); the files say so.

## Building and testing

The project needs ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Python 3 with pytest, the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a `SIGNOFF PASS` verdict from `signoff` is
signed off; `SIGNOFF OPEN` means every failure is on the list in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the xschem netlists, the array and the Verilator library, then runs the ten conversions at tt and prints each code beside its ideal code |
| `make test` | the measurement tests (`pytest tests`) and `signoff run` on each configuration in signoff/ |
| `signoff sim signoff/wimsar.toml BENCH --corner tt` | one bench at one corner, while designing |

CI runs `.ci/run`, which installs what it needs and runs `make test`.

## Open items

signoff/pending lists every row that is not met yet and every part of the specification that is not built yet,
each with its reason and best figure. CI prints it.

## Documents

- doc/datasheet.md: the interface and operating conditions for the integrator.
- doc/design_review.rst: the faults found in the plan, each with its test and result.
- doc/failures.md: design failures met on the way, with cause and fix.
