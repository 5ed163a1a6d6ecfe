# wimsar datasheet

wimsar is an 8-bit, 10 MS/s differential successive-approximation ADC hard block in SKY130 for the I/Q baseband
of a low-power radio receiver. It samples on the top plates of two binary MIM arrays and resolves the code by
monotonic downward switching, with a double-tail comparator whose preamplifier is cut off by a timer near its peak
differential gain. There is no trim, so every offset in this datasheet is untrimmed.

## Operation

Each side samples its input onto the top plate of a 127-unit array of cap_mim_m3_1 capacitors through a CMOS
transmission gate whose NMOS gate is bootstrapped. During tracking every bottom plate sits at VREF. When SAMPLE
falls the comparator decides the sign of the held difference, and at each following clock edge the logic grounds
the next bottom-plate group (64, 32, ..., 1 units) on whichever side the comparator found higher. Both top plates
therefore fall together, and the comparator's input common mode moves from 0.6 V toward ground over the eight
decisions. After the last decision the arrays return to VREF while the top plates float, which draws almost no
charge from VREF.

The comparator is a double-tail design. Its PMOS input pair integrates onto two small capacitors (O1P and O1N),
and an NMOS-input latch resolves the difference. A held-open preamplifier would keep integrating until its output
common mode tripped the latch, long after its differential gain has peaked. In wimsar a timer turns the
preamplifier's tail off near that peak. The timer is a current-starved delay line whose starving PMOS pair is
gated by the two comparator inputs, so a lower common mode speeds the timer just as it speeds the preamplifier. The
saving is in the comparator's energy per decision (see the results).

The SAR logic is synthesisable SystemVerilog (rtl/sar_logic.sv). It is routed on sky130_fd_sc_hd with the kit's
OpenROAD flow, and in the transistor benches it runs inside ngspice through d_cosim with the routed slow-corner
clock-to-output delay.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| VREF | supply | 1.2 V reference, supplies the DAC drivers, decoupled inside the block; source impedance 10 ohm or less |
| VINP, VINN | analog input | 0 to VREF each, common mode VREF/2 |
| CLK | input | 120 MHz, about 10 fF (the comparator clock gate, a nor2b_1, and the logic's clkbuf_16 clock root) |
| RST_N | input | active low, asserted asynchronously, released on a CLK edge |
| DATA[7:0] | output | offset binary, code = floor((VINP - VINN) / LSB) + 128, clamped to 0..255 |
| DONE | output | high for one CLK cycle when DATA changes |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| VREF | | 1.2 | | V |
| Temperature | -40 | 27 | 85 | C |
| CLK | | 120 | | MHz |
| Conversion rate (twelve CLK cycles) | | 10 | | MS/s |
| Input common mode | | VREF/2 | | V |
| Differential full scale | | 2 VREF | | V |
| LSB | | 9.375 | | mV |
| Source impedance of each input (as simulated) | | 100 | | ohm |
| Source impedance of VREF | | | 10 | ohm |

## Timing

A conversion takes twelve CLK cycles, and cycle n starts at rising edge n.

| Cycles | SAMPLE | Comparator | DAC |
|---|---|---|---|
| 0, 1, 2 | high, 25 ns of tracking (NMOS gate boosted from edge 1) | reset | every bottom plate at VREF |
| 3 | falls at edge 3 (hold) | evaluates while CLK is low | unchanged |
| 4 to 10 | low | evaluates while CLK is low | at each edge the next group of the higher side is grounded |
| 11 | low | reset | all back to VREF, top plates floating; DATA loads and DONE is high |

The comparator clock is CMP_EN and not CLK, made by one nor2b_1 from the CLK pin, so the comparator evaluates in the
low half of the clock and the DAC has the high half to settle. CLKC rises 0.48 ns after the CLK fall at slow. A
decision latch holds DEC while the comparator resets, and the logic takes DEC at the next rising edge. A low
decision that settles after the CLK edge is taken as high, because both latch inputs fall together near balance. At
slow a decision whose residue lies at the comparator's trip can settle after the routed logic's setup time (see
Logic).

VREF must come from a source of 10 ohm or less. The block decouples VREF with about 20 pF, and each DAC step
draws its charge through the unit drivers within the high phase. At slow the MSB step leaves VREF 0.18 LSB low at
the next evaluation behind 10 ohm and 0.62 LSB low behind 20 ohm (a dac_settle copy with VREF behind each
impedance, one side stepping, read 2.2 ns after the step), so the converter benches run with VREF behind 10 ohm and
the VREF droop row is judged there.

While RST_N is low the switches are open, the comparator is idle and every bottom plate is at VREF, so the boot
capacitors charge. After RST_N is released, the logic synchronises it and then runs the idle cycles 3 to 11 with the
comparator and DAC at rest, so the first SAMPLE rise comes at least one 75 ns hold later (87.5 ns in the converter
bench, which releases RST_N half a cycle before a rising edge). The first DONE follows one conversion after that.
Every code bench counts that first conversion, and it is within 1 LSB at every corner.

## Results

Each table has a column a corner: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and
fast (ff, 1.98 V, 85 C, low). The netlist column says what was simulated. "Transistors, comparator extracted" is
the whole converter with comparator_core and cutoff_timer as their C-only extraction from the Magic layout and
every other block as its schematic with estimated wire loads. "Extracted" is the comparator alone in that form.
"Model" is the real-number model with its parameters from block runs at the same corner. The noise rows are
estimates from .noise, because ngspice has no periodic noise analysis. A blank cell is a corner at which the row
is not run.

<!-- results: generated by doc/results.py, do not edit -->
From signoff run signoff/wimsar.toml, run by .ci/run on a clean clone of commit 5f224b9.

### Converter

| Parameter | tt | slow | fast | Limit | Unit | Netlist |
|---|---|---|---|---|---|---|
| Worst code error, ten conversions | 1 | 1 | 1 | at most 2 | LSB | transistors, comparator extracted |
| SNDR, -1 dBFS at 4.912 MHz, 1024 conversions, worst of 3 samples | 48.72 | 48.13 | 48.32 | at least 46 | dB | model |
| Model code against transistor code, ten conversions | 1 | 1 | 1 | at most 1 | LSB | model and transistors, comparator extracted |
| Levels whose model code differs from the transistor code | 1 | 1 | 3 | at most 1 |  | model and transistors, comparator extracted |
| Worst DNL on the model with the arrays' unit weights, worst of 2 samples | 0.0312 | 0.0323 | 0.0328 | at most 0.5 | LSB | model and schematic |
| Analog power at 10 MS/s, VREF included | 148.8 |  |  | at most 150 | uW | transistors, comparator extracted |
| CLK to the MSB driver input | 1.861 | 1.991 | 1.841 | at most 1.17 | ns | transistors, comparator extracted |
| VREF droop at an evaluation | 0.004693 | 0.02144 | 0.00128 | at most 0.25 | LSB | transistors, comparator extracted |
| Latest DEC before the CLK edge that takes it, less the routed logic's setup time | 1.692 | -0.8114 | 1.497 | at least 0 | ns | transistors, comparator extracted |

### Comparator

| Parameter | tt | slow | fast | Limit | Unit | Netlist |
|---|---|---|---|---|---|---|
| Offset sigma at Vcm 0.6 V, floating plates, 30 samples, untrimmed | 4.186 | 4.011 | 5.073 | at most 6 | mV | extracted |
| Offset sigma at Vcm 0.15 V, floating plates, 30 samples, untrimmed | 5.028 | 4.677 | 5.761 | at most 6 | mV | extracted |
| Offset sigma at Vcm 0.075 V, floating plates, 30 samples | 5.114 | 4.774 | 5.822 | at most 6 | mV | extracted |
| Offset sigma at Vcm 0.005 V, floating plates, 30 samples | 5.626 | 4.876 | 6.019 | at most 6 | mV | extracted |
| Offset shift sigma, Vcm 0.6 to 0.15 V, 30 samples | 1.398 | 1.601 | 0.9979 | at most 3.75 | mV | extracted |
| Offset shift sigma, Vcm 0.6 to 0.005 V, 30 samples | 2.12 | 1.881 | 1.252 | at most 3.75 | mV | extracted |
| Decision time 1 mV beyond the offset, floating plates, worst of 30 samples |  | 3.034 |  | at most 3 | ns | extracted |
| Energy per decision over the held-open variant's, Vcm 0.6 V, floating plates, worst of 1, 20 and 200 mV about the trip | 0.7702 |  |  | at most 0.75 |  | extracted |
| Energy per decision over the held-open variant's, Vcm 0.15 V, floating plates, worst of 1, 20 and 200 mV about the trip | 0.6873 |  |  | at most 0.75 |  | extracted |
| Input-referred noise at Vcm 0.6 V, .noise estimate | 0.4295 | 0.1997 | 0.717 | at most 1.5 | mV rms | extracted |
| Input-referred noise at Vcm 0.15 V, .noise estimate | 0.5672 | 0.3187 | 0.8673 | at most 1.5 | mV rms | extracted |
| Held-open O1 difference at the cut over its peak, worst Vcm | 0.9651 | 0.9583 | 0.8712 | at least 0.9 |  | extracted |

### Sampling switch and DAC

| Parameter | tt | slow | fast | Limit | Unit | Netlist |
|---|---|---|---|---|---|---|
| Sampled -1 dBFS tone at 4.84 MHz, SNDR | 75.82 | 75.61 | 76.91 | at least 58 | dB | schematic |
| On-resistance spread over 0 to 1.2 V | 13.23 | 18.18 | 11.62 | at most 100 | ohm | schematic |
| Hold droop over 75 ns | 0.01357 | 0.003631 | 0.02477 | at most 0.25 | LSB | schematic |
| Largest device voltage over VDD at track start | 1.025 | 1.031 | 1.026 | at most 1 |  | schematic |
| Largest device voltage over VDD at the hold edge | 1.016 | 1.048 | 1.013 | at most 1 |  | schematic |
| Top-plate error 3 ns after the MSB step | 3.408e-05 | 0.04471 | 0.00116 | at most 0.25 | LSB | schematic |
| Top-plate error 3 ns after the MSB return | 0.0004907 | 0.004939 | 7.467e-05 | at most 0.25 | LSB | schematic |
| Array capacitance a side | 3.863 |  |  | at most 4 | pF | schematic |
| Top-plate parasitic a side, channel charge included | 49.71 | 52.48 | 47.92 | at most 53 | fF | schematic |
<!-- end of results -->

The power bench counts four conversions at codes 45, 171, 118 and 226, whose low bits all differ, so that the last
decisions meet small residues as they do in use. In the run above the converter drew 115.0 uW from VDD, of which the
comparator took 87.4 uW (1093 fJ a decision), and 33.9 uW from VREF (3.39 pJ a conversion).

## Model

sar_adc_model (model/sar_adc_model.sv) is a timed real-number model of the analog part around the unchanged
sar_logic. Its parameters come from block runs at the corner and mismatch sample being modelled, made in the same
command bench (model/model_bench.py) on the same netlists as the other benches:

| Parameter | Block run |
|---|---|
| Comparator offset of each decision, after a high and after a low previous decision | trip search of each decision on floating plates, after the previous decision's own residue and common mode (benches/sequence.sp) |
| Decision time against overdrive of each decision, after a high and after a low previous decision | the trials of the same search, timed from the comparator clock to DEC |
| Input-referred noise at Vcm 0.6, 0.15, 0.075 and 0.005 V, drawn from a fixed seed | noise bench, a .noise estimate (benches/noise.sp) |
| Each bottom-plate group's capacitance, both sides | charge into each held top plate as each group steps (benches/units.sp) |
| Top-plate parasitic a side, switch channel charge and coupling to the other plate included | the cdac bench's measurement from a charged boot capacitor, with the whole comparator level on the plates (benches/cdac.sp) |
| Comparator kick against the grounded share of each array, at Vcm 0.3 and 0.0047 V | trip search with groups 6 and 5 grounded on one side and then on the other, behind the converter's drivers (benches/kick.sp) |
| Switch on-resistance against input voltage, late in tracking after a hold | the switch bench's on-resistance measurement alone (benches/ron.sp) |

In a monotonic SAR a residue near zero at decision k follows a residue of one whole step at decision k-1, taken at
the higher common mode before that step. The sequence bench therefore samples, for each decision k from 1 to 8,
the plates at decision k-1's common mode (VREF/2^(k-1)) with one step of either sign beyond the searched residue,
lets decision k-1 decide, grounds group 8-k on the higher side at the converter's clock edge, and reads decision k
one cycle later. Every trial checks that decision k-1 came out with its intended sign. Decision 1 follows the
previous conversion's last decision by four and a half cycles of reset and a fresh sample, so its prior is the
latch's starting state. The trip is a source difference, and the model's offset is that trip less the model's own
step (VREF times the group's capacitance over the array's total, from the units and parasitic runs), so that the
model trips at the same input as the transistors. The decision time table of each decision holds every trial in
which DEC moved, against its distance from the trip, and one trial at the bracket's half-width. A decision with
the latch's own sign needs no time, because DEC does not move.

The comparator's kick at the start of each evaluation reaches the two plates through different impedances. A
grounded unit's bottom plate sits on its driver's pull-down, and a unit at VREF on the weaker lvt pull-up, so the
side with more units grounded is kicked less, and the difference acts as a trip point that follows the DAC state.
At tt the kick bench puts the trip 8.1 mV apart for 96 units (groups 6 and 5) grounded on P rather than on N at
Vcm 0.3 V, and 10.7 mV apart at 0.0047 V. The sequence bench drives its bottom plates through equal resistors, so
its trips hold none of this, and the model adds the kick times the difference of the two grounded shares, read at
the plates' common mode. The response saturates, since 32 units give half the shift of 96 rather than a third, so
the model's kick is taken near the largest imbalance that a transition sees.

The model tracks each input through the on-resistance table and the 100 ohm source onto the array for the 25 ns
of SAMPLE, holds, shares charge on the arrays as the logic grounds groups, and decides at each comparator clock
with the offset and decision time of that decision's index and the DEC that the latch still holds, and the noise
of the top plates' common mode. A decision slower than the low phase leaves the previous DEC. The DAC steps settle
at once in the model, since the dac_settle bench leaves at most 0.03 LSB 3 ns after the MSB step, and the
transistor conversions at slow, where the routed logic leaves the DAC about 2.2 ns, stay within 1 LSB.

Two runs compare the model with the transistors. The conversion bench converts its ten levels, each a quarter
LSB from a transition resolved at decisions 2 to 8, both ways at each corner with the model's noise off, and counts
the levels whose codes differ (table above). `make tone`, outside CI, converts 64 samples of a -1 dBFS tone at bin 31 of
64 (4.84 MHz) on the whole converter as transistors at tt and slow, and the model converts the same tone with
parameters from block runs at the same corner and no mismatch:

| 64 conversions, -1 dBFS at 4.84 MHz | tt | slow |
|---|---|---|
| Transistors, comparator extracted (`make tone`) | 49.19 dB | 48.88 dB |
| Model, same tone, parameters from the corner's block runs | 48.57 dB | 47.96 dB |

Both columns come from one `make tone` run on commit 1f859d3, which took 50 minutes with three decks at a time.

With only 64 codes the SNDR of an ideal 8-bit quantiser fed the same inputs moves by about 2 dB with the sampling
phase (48.3 dB at tt and 49.4 dB at slow for the inputs read at the SAMPLE fall), so the two columns are compared with each other and not
with 6.02 N + 1.76 dB.

## Logic

sar_logic has 41 registers and 141 cells in all on sky130_fd_sc_hd, placed and routed on a 68 x 68 um die by the
kit's stock OpenROAD flow (flow/run.sh). One clkbuf_16 at the CLK pin clocks every register. The port constraints
hold DACP, DACN and CMP_EN to half a cycle after the rising CLK edge. DEC's input delay is counted from the CLK pin:
half a cycle, 0.48 ns for the clock gate to raise CLKC at slow, and the 3 ns decision limit, which is timed from
CLKC to DEC and so holds the comparator's set-reset latch. The group that the next edge grounds and the array's
return are decoded a cycle ahead, and each register that takes DEC sees it through one o21ai (DACP's through an
inverter first), and the flow uses no mux2 cell. Each corner is timed on its own with the routed parasitics and a 5
% derate:

| Figure (`signoff sim signoff/wimsar.toml logic_flow`) | Value |
|---|---|
| Detailed-route and antenna violations | 0 |
| Worst setup slack at slow (ss, 1.60 V, -40 C) | 0.123 ns |
| Worst hold slack at fast (ff, 1.95 V, -40 C) | 0.124 ns |
| Setup time on DEC at slow, before the capturing edge at the CLK pin | 0.564 ns |
| Slowest clock to output at slow, from the CLK pin (DACP[6]) | 1.49 ns |

The transistor benches delay the logic's outputs in d_cosim by that slowest clock-to-output figure
(cells/logic_timing.spice, written by the flow script), so the conversions see the routed logic. d_cosim takes DEC
at the clock edge with no setup time, so the conversion bench reads each decision's last DEC crossing against the
edge that takes it and holds it to the setup time on DEC from the same file (row dec_setup_margin). At tt and fast
every DEC settles 2.06 ns or more before its edge. At slow DEC settles 0.247 ns after the edge in a decision whose
residue lies at the comparator's trip, so the row misses by 0.811 ns and stands on signoff/pending. The logic bench
(`logic_bench`) runs sar_logic against the model with ideal analog parameters over 766 conversions, at every code
centre and 0.1 LSB either side of every code transition, and checks the codes, the SAMPLE, BOOST and CMP_EN cycles,
each DAC step's side and DONE. The reset test (`logic_reset`) runs sar_logic alone in Icarus through reset, with a
reset asserted in the middle of a conversion. It counts unknown outputs after each release and every output away
from its reset value (all low) while RST_N is low, and a planted copy whose BOOST leaves reset high shows that the
second count sees what the first cannot.

## Plots

Each plot is made by a committed script from the run named in its title, through `make plots` (the codes plot
reads the tt record of `make tone`).

| Plot | Run | Netlist |
|---|---|---|
| ![codes](codes_vs_input.png) | `make tone` at tt, 64 conversions | transistors, comparator extracted |
| ![spectrum](model_spectrum.png) | model_sndr at tt, sample 1 | model |
| ![offset](offset_vs_common_mode.png) | offset_shift at tt and slow, 10 samples | extracted |
| ![decision](decision_vs_common_mode.png) | decision at slow, nominal, five common modes | extracted |
| ![energy](energy_vs_common_mode.png) | energy at tt, five common modes | extracted |
| ![O1](o1_difference.png) | cutoff at slow | extracted |

The 64 transistor codes lie up to 4 LSB from the input read at the SAMPLE fall in the codes plot, because the
switch opens a little before that edge, while the tone moves by up to 32 mV a nanosecond.

The schematics (comparator_core_schematic.png, cutoff_timer_schematic.png, comparator_schematic.png) and layouts
(comparator_core_layout.png, cutoff_timer_layout.png, sar_logic_layout.png) are in the same folder.

The plots were made by `make plots` on commit 1f859d3, before the comparator benches moved to floating plates and
the model to the conversion's own sequence, and have not been made again since. Their titles name those runs.

In a conversion a residue near zero follows a whole step of the previous decision, so the model takes each
decision's trip and time from that sequence. At slow the trials that still moved DEC within the low phase lay 15 to
25 uV from the trip and took 3.4 to 3.8 ns, and decision 2, after the 600 mV step of decision 1, has an offset of
-11.8 mV after a high and +8.1 mV after a low decision (nominal device, extracted comparator).

## Open rows

Ten rows of the specification and of our own are not met. Each stands on signoff/pending with its best figure,
and doc/failures.md records the attempts. The planted timer fault is aimed at the energy ratio row, which misses
without it, so signoff cannot judge that fault until the row is met; it also stands on signoff/pending.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Decision time, floating plates, worst of 30 samples | 3 ns | 3.034 ns | slow | extracted |
| Offset sigma at Vcm 0.005 V, floating plates, 30 samples | 6 mV | 6.02 mV | fast | extracted |
| Held-open O1 difference at the cut over its peak | at least 0.9 | 0.871 | fast, Vcm 0.005 V | extracted |
| Energy per decision over the held-open variant's, floating plates, 1 mV about the trip | 0.75 | 0.770 | tt, Vcm 0.6 V | extracted |
| Levels whose model code differs from the transistor code | 1 | 3 | fast | model and transistors, comparator extracted |
| Largest switch device voltage over VDD at track start | 1 | 1.031 | slow | schematic |
| The same at fast and 1.62 V | 1 | 1.025 | fast, 1.62 V | schematic |
| Largest switch device voltage over VDD at the hold edge | 1 | 1.048 | slow | schematic |
| CLK to the MSB driver input | 1.17 ns | 1.991 ns | slow | transistors, comparator extracted |
| Latest DEC before its CLK edge, less the routed logic's setup time | 0 | -0.811 ns | slow | transistors, comparator extracted |

On floating plates the comparator's slowest decisions at slow take up to 3.03 ns, where the driven bench read 2.90
ns, and the offset sigma at Vcm 0.005 V at fast rises to 6.02 mV. The cut-off comes a little early at fast, where
the held-open difference at the cut is 0.87 to 0.90 of its peak. On floating plates near the trip the energy ratio
fails at Vcm 0.6 V: for inputs of 1 mV about the trip the comparator pays about 27 fJ more a decision in its latch and
the gates behind it, while the held-open variant's cost does not move, and the ratio reaches 0.770 (0.753 for
200 mV, 0.687 at Vcm 0.15 V). The model misses three of the ten transistor codes at fast, each by one code. The
switch rows are exceeded by a few percent of VDD, by ringing of about 50 mV on logic-level nodes at track start and
by the gate cascode at the hold edge. The CLK to MSB driver row was set to leave 3 ns of the high phase for the DAC
to settle. With the routed logic (1.49 ns at slow, about 0.95 ns of it one register's clock to Q) the DAC has about
2.2 ns, and the ten conversions at slow stay within 1 LSB. At slow a decision whose residue lies at the comparator's
trip can take longer than the low phase and the routed logic's setup time allow, and in the conversion bench one
such DEC settles 0.247 ns after its edge.
