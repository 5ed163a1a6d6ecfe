Design review
=============

The plan of wimsar was reviewed before any circuit was designed, again by a second reading of the plan and the
specification, a third time on the first transistor-level converter and a fourth time on the drawn core and the
model. The tables below keep every fault found, with the test or run that covers it and its result on the current
design.

Unless a line says otherwise, a figure comes from ``signoff run signoff/wimsar.toml`` inside ``.ci/run`` on a
clean clone of commit 5f224b9, at the specification's corners (tt; slow = ss, 1.62 V, -40 C, resistors and
capacitors high; fast = ff, 1.98 V, 85 C, low). In those runs comparator_core and cutoff_timer are their C-only
extractions from the Magic layouts, the kit's standard cells that the benches instantiate are their extracted
layout, and every other block is its schematic with estimated wire loads. signoff therefore labels a row "on the
schematic" only where sample_switch, dac_driver or cdac take part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR1
     - At slow and Vcm 0.6 V a standard-threshold input pair has no gate drive, so decisions take tens of ns.
     - high
     - Both the preamplifier pair and the timer's starving pair are pfet_01v8_lvt, and STOP turns the tail off
       through its gate with no series device.
     - decision bench at slow (row decision_time, 30 samples)
     - 2.74 to 3.03 ns on floating plates on the extracted cells, 6 of 60 values over the 3 ns limit, so the row
       is pending (DR23). The benches no longer print the pair's overdrive, because the extraction renumbers the
       devices that the probe named.
   * - DR2
     - Cutting off at Vcm plus a standard PMOS threshold leaves O1 near 1.6 V, so the ratio cannot fall below
       about 0.89, and an unequal held-open variant flatters it.
     - high
     - lvt pair, comparator_open equal to comparator but for a tied STOP and no timer. The lower bound on the O1
       level at STOP is closed in favour of the cut-off timing row (see DR14).
     - energy bench at tt (row energy_ratio), o1_cm_stop_v printed
     - On floating plates, worst of 200, 20 and 1 mV about the trip: 0.770 at Vcm 0.6 V, pending, and 0.687
       at 0.15 V (limit 0.75). The stretch ratio of 0.5 is missed.
   * - DR3
     - The sampling gate has a dead band at slow for inputs between 0.7 and 1.2 V.
     - high
     - Bootstrapped NMOS and a minimum lvt PMOS (DR10).
     - switch bench at every corner and at fast with 1.62 V (rows switch_spread, switch_spread_crossing)
     - 11.6 to 18.2 ohm of spread at the three corners and the crossing (limit 100).
   * - DR4
     - At the MSB step the pull-ups from VREF are near threshold at slow, so the top plate is several LSB low.
     - high
     - pfet_01v8_lvt pull-ups in an n-well at VREF, one unit driver a unit.
     - dac_settle bench at every corner (rows dac_settle_fall, dac_settle_rise), conversion row at slow
     - Fall error at most 0.045 LSB and rise error at most 0.005 LSB 3 ns after the edge with VREF behind 10 ohm
       (limit 0.25), with the pull-up now 0.6 um for power. Conversions at slow within 1 LSB.
   * - DR5
     - With STOP inverted the ten conversions at tt stay right, so a fault aimed at them escapes.
     - medium
     - The timer fault is aimed at energy_ratio.
     - fault timer_polarity
     - Not judged: energy_ratio misses without the fault (DR2), so the fault stands on the pending list. The
       patched copy reads 1.33 to 1.35 in the 200 and 20 mV groups at both common modes (limit 0.75).
   * - DR6
     - At fast the unit shrinks to about 26 fF, so 45 fF of top-plate parasitic already costs 1.6 LSB at the code
       ends.
     - high
     - No dummy unit, top-plate parasitic budgeted (DR12).
     - cdac bench at every corner (row cdac_parasitic), conversion row at fast
     - 47.9 fF at fast, 49.7 at tt, 52.5 at slow with the whole comparator level on the plates (row now 53).
       Conversion at fast within 1 LSB.
   * - DR7
     - 128 units of 3.8 um make 4.02 pF, over the 4 pF limit.
     - medium
     - 127 units of 3.75 um a side.
     - cdac bench at tt (row cdac_capacitance)
     - 3.863 pF a side (limit 4).
   * - DR8
     - A unit moved onto an unused position is not caught by the SNDR row.
     - medium
     - The DAC fault moves a unit from group 2 into group 4.
     - fault dac_unit on model_dnl, the model's worst DNL over a slow ramp with the units bench's unit weights
     - Caught: with the patch the model's worst DNL is 2.00 to 2.03 LSB at every corner and sample (limit 0.5),
       against 0.03 LSB without it. It was first aimed at sndr, which caught it too (36.3 to 36.6 dB) but reran
       model_sndr nine times.
   * - DR9
     - Returning the array to VREF while the inputs hold the top plates costs about 5.6 pJ a conversion.
     - medium
     - The array returns at edge 11 while the top plates float.
     - power bench at tt, vref_energy_pj printed
     - 3.39 pJ a conversion from VREF (34 uW).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - Routed logic takes about 2 ns from CLK to the driver inputs at slow, which eats the 3 ns of DAC settling,
       and no row sees it.
     - high
     - The interface cells are transistors in every converter run, and a row holds their delay. The flow holds
       DACP, DACN and CMP_EN to half a cycle, and the converter runs delay the logic by its routed clock to output
       at slow (1.43 ns). One clkbuf_16 at the pin clocks every register.
     - conversion bench (row dac_delay, at most 1.17 ns); logic_flow
     - 1.861 ns at tt, 1.991 at slow, 1.841 at fast with the routed logic (limit 1.17), now that the logic
       decodes ahead for DEC's timing (1.487 ns clock to output). Not met and listed, with four attempts in
       doc/failures.md. The ten conversions stay within 1 LSB at slow.
   * - 2
     - Turning off only the tail lets the input pair join O1P to O1N at low common mode, so latch mismatch
       decides the low bits.
     - high
     - STOP also opens a transmission gate between each pair drain and its O1 node.
     - offset_shift bench on floating plates (rows offset_low_common_mode and offset_low_common_mode_5, 30
       samples)
     - 4.77 to 5.82 mV at Vcm 0.075 V, met; 4.88 to 5.63 mV at tt and slow and 6.02 mV at fast at 0.005 V (limit
       6), listed.
   * - 3
     - The sampling switch's channel charge at turn-off rises with the input and acts as more top-plate
       parasitic.
     - high
     - The channel charge is counted in the parasitic row, and the bootstrapped NMOS carries a nearly constant
       charge.
     - cdac bench (row cdac_parasitic), conversion rows
     - 47.9 to 52.5 fF, channel charge included. Closed.

Review of the first converter
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR10
     - The 16/6 um gate (117 to 1906 ohm at slow) cannot track a -1 dBFS tone near 4.84 MHz at slow.
     - high
     - Bootstrapped NMOS (10 um lvt, 11 x 11 um boot capacitor), minimum lvt PMOS.
     - track bench at every corner and at fast with 1.62 V (rows track_sndr, track_sndr_crossing); model_sndr,
       whose model tracks through the switch bench's resistance table
     - 75.6 to 76.9 dB at the three corners and the crossing (limit 58). Model SNDR at least 48.72 dB at tt,
       48.13 at slow and 48.32 at fast over three samples a corner (limit 46).
   * - DR11
     - A gate lifted to VIN + VDD meets a drain still at the previous sample at track start.
     - high
     - The NMOS turns on plainly in cycle 0 and is boosted from edge 1 (BOOST), the pull-down is cascoded, and
       the boot-path wells sit on the boosted node.
     - switch bench, largest terminal-pair voltage over VDD (rows switch_stress, switch_stress_crossing,
       switch_hold_stress)
     - Not met: 1.025 to 1.031 of VDD at track start, from ringing on logic-level nodes (the boosted gate stays
       within VDD), and 1.048 at slow at the hold edge, from the gate cascode. Six attempts in doc/failures.md,
       listed.
   * - DR12
     - 75 fF of top-plate parasitic at fast leaves no margin for an untrimmed offset at the code ends.
     - high
     - Minimum PMOS, bootstrapped NMOS, budget of 53 fF with the switch charge.
     - cdac bench (row cdac_parasitic, now 53 fF), conversion rows
     - 47.9 fF at fast. Worst conversion error 1 LSB at every corner on levels a quarter LSB from transitions.
   * - DR13
     - An offset that moves with the common mode misplaces the transitions of the early bits.
     - high
     - Timer and preamplifier retuned (DR14), kick of the held O1 pair.
     - offset_shift bench (rows offset_shift_150, _75, _5, 30 samples); model_sndr, which takes each sample's
       offset at Vcm 0.6, 0.15, 0.075 and 0.005 V
     - At most 2.12 mV at tt, 1.88 at slow and 1.25 at fast on floating plates (limit 3.75). Model SNDR at least
       48.13 dB over the nine samples (limit 46).
   * - DR14
     - At slow and low common mode the cut came 0.3 ns after the O1 difference peaked.
     - high
     - The timer copies one preamplifier half (lvt start switch, INP/INN-gated lvt starving pair), the tail is
       hvt so that the preamplifier's corner spread meets the timer's, and a kick from STOP through two MIM
       capacitors lifts the held O1 pair by about 0.25 V so that the latch fires at low common mode.
     - cutoff bench (row cutoff_timing, every corner, Vcm 0.6, 0.15, 0.075, 0.005), offset rows
     - See DR20 for the cut-off figure. Offset sigma 4.01 to 5.76 mV over 30 samples on floating plates at Vcm
       0.6 and 0.15 at every corner (limit 6). The lower bound on the O1 level at STOP is closed: at slow and low common mode the
       held-open peak comes at an O1 level near 0.47 V, below the 0.59 V latch threshold, so a cut at peak gain
       cannot also meet that bound; the cut-off timing row replaces it, and the kick gives the latch its drive.
   * - DR15
     - The boot capacitors start empty, and an operating point would set the boosted node by gmin.
     - high
     - Reset holds SAMPLE, BOOST and CMP_EN low with the array at VREF, and the first SAMPLE rise comes 87.5 ns
       after reset is released. Benches start the boot capacitors at 0 V.
     - conversion rows, which count the first conversion after reset, and the model at the same levels, which
       starts from reset as the transistor bench does
     - Every code within 1 LSB at every corner (limit 2), the first conversion after reset included. The model
       agrees within 1 LSB at every corner.
   * - DR16
     - A spread within 100 ohm can still miss the tracking target.
     - medium
     - The tracking SNDR is the binding figure.
     - track bench
     - See DR10.
   * - DR17
     - The comparator schematics were typed out by a script with no wires.
     - medium
     - comparator_core, cutoff_timer and comparator are drawn in xschem with their signal paths wired; the
       writer is gone.
     - The rendered schematics in doc/, and LVS of the drawn cells against them
     - LVS matches for both drawn cells (``signoff run signoff/comparator_core.toml`` and
       ``signoff/cutoff_timer.toml``).
   * - DR18
     - Power sat 6 % under its limit before the switch change.
     - high
     - Smaller DAC driver pull-up; on the comparator a 5 um tail, smaller O1 and wider kick capacitors, a faster
       timer start and a 0.7 um starving pair, sized on the extracted cells.
     - power bench at tt (row analog_power), energy bench
     - 148.8 uW on codes whose low bits differ (DR24), 13.8 uW over the 135 uW target. The comparator draws
       1093 fJ a decision in the converter. Before this sizing it drew 1227 and 1402 fJ a decision in the energy
       bench and the converter 172.6 uW (doc/failures.md).

Review of the drawn core and the model
--------------------------------------

The third review read the circuits, benches, model and logic of the converter with its comparator drawn and
extracted, and ran held-out cases on it. Its findings made rows able to fail, moved the model's comparator figures
into the conversion's own sequence and brought CI back to its half hour.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR19
     - The pending row netlist_label blamed signoff for labelling the comparator rows "on the schematic", but the
       label was right: the kit's standard cells that the benches instantiate were simulated from their SPICE.
     - medium
     - Every sky130_fd_sc_hd cell that a bench instantiates is listed in signoff/wimsar.toml with
       ``parasitics = "c"``, and the command benches list them too. netlist_label left the pending list.
     - status column of the spec table
     - The comparator rows (offset, decision, energy, noise, cutoff, offset shift) read "met" or "missed" with no
       schematic label. Rows that still include sample_switch, dac_driver or cdac say "on the schematic", which
       is true until those blocks are drawn.
   * - DR20
     - The cut-off timing figure divided the cut variant's O1 difference, kick and latch start included, by the
       held-open peak, so it read 2.0 to 3.8 and could not fail.
     - high
     - The figure is the held-open variant's O1 difference at the moment of the cut over its own largest
       difference before its latch leaves reset, at most 1 by construction. The cut variant's ratio is printed
       beside it.
     - cutoff bench, every corner, Vcm 0.6, 0.15, 0.075 and 0.005 (row cutoff_timing), cases cutoff_known,
       cutoff_after_peak, cutoff_late, cutoff_latch_first, cutoff_no_stop
     - 0.965 to 0.995 at tt and 0.958 to 0.973 at slow over the four common modes, and 0.901, 0.884, 0.879 and 0.871 at fast (limit 0.9), so the row misses at fast below Vcm 0.6 V. At slow and Vcm 0.6 the held-open peak before its latch leaves reset is 3.46 mV against 3.32 mV at the cut; the review's later 7.2 mV came after that latch had started. Three timer attempts are recorded (doc/failures.md, Comparator); the third meets the row
       everywhere but slows the slow decision by 0.02 ns and was not landed, so the row is pending.
   * - DR21
     - Ten code-centre levels leave every residue at 0.5 LSB or more, so any model agreed with the transistors.
     - high
     - One conversion bench converts ten levels a quarter LSB either side of transitions resolved at decisions 2
       to 8 on transistors, runs the model at the same levels with its noise off and its parameters from block
       runs at the same corner, and counts the levels whose codes differ (own row code_mismatches, at most 1).
     - conversion bench at every corner (rows conversion, model_agreement, code_mismatches), test
       test_mismatches_count_the_levels_that_an_offset_moves (an offset of half an LSB moves exactly the five
       levels on that side)
     - Worst code error 1 LSB at every corner (limit 2), model against transistors within 1 LSB (limit 1), and 1, 1 and 3 levels whose codes differ at tt, slow and fast (limit 1), so code_mismatches is pending at fast, where the model reads 35, 89 and 221 for the transistors' 34, 88 and 222. The first run of the new row found 5, 3 and 4 mismatches at tt, slow and fast. Their cause was
       the comparator's kick on the floating plates, which depends on how many bottom plates sit on the drivers'
       pull-downs, and a top-plate parasitic read without the timer's input pair. The model now takes the kick
       from a kick bench on the converter's drivers, and the cdac bench loads the plates with the whole
       comparator level (doc/failures.md, Model).
   * - DR22
     - The model's offset and decision time came from a 50 mV prior decision at the same common mode, a sequence
       that no conversion has; at slow that table gave 45.5 dB.
     - high
     - The sequence bench finds each decision's trip after a high and after a low decision k-1 with k-1's own
       residue (one step, 600 mV down to 9.4 mV) and common mode, on floating plates, and times the same trials
       as the decision table. The model reads both by decision and by the latch's DEC, and noise at 0.6, 0.15,
       0.075 and 0.005 V. The datasheet's argument that a small residue follows a small one is gone.
     - model_sndr, three samples at every corner (row sndr)
     - Worst of three samples 48.72 dB at tt, 48.13 at slow and 48.32 at fast (limit 46; the 48 dB stretch is met everywhere in this run). Decision 2 moves most: -11.8 and +8.1 mV after a high and a low decision at slow (nominal), while
       decisions 3 to 8 stay within 2 mV of decision 1.
   * - DR23
     - offset, decision, energy and noise drove the comparator inputs through 100 ohm, which restored the
       evaluation kick; in the converter the plates float.
     - high
     - offset, decision and offset_shift sample each trial through sample_switch onto the two arrays and evaluate
       on the held plates (benches/fixtures/floating.spice), and print the driven figure from a second,
       retracked evaluation in the same transient. The switch bench loads both held plates with the clocked
       comparator.
     - rows offset_sigma, decision_time, offset_shift_150/75/5, offset_low_common_mode and _5, switch_droop;
       offset, decision and offset_shift cases
     - Offset sigma on floating plates 4.19, 4.01 and 5.07 mV at Vcm 0.6 V and 5.03, 4.68 and 5.76 mV at 0.15 V (tt, slow, fast; limit 6), against 4.04, 4.01, 4.29 and 4.84, 4.71, 5.03 mV driven in the same runs. At 0.075 V 5.11 to 5.82 mV is met; at 0.005 V fast reads 6.02 mV, pending. Decision time at slow reaches 3.034 ns (6 of 60 values over 3 ns, limit 3) on floating plates and 3.030 ns driven, so decision_time is pending; it read 2.90 ns on the old driven bench. The 6 mV drift of the first droop bench came from gate inverters at L = 0.6 um that left the
       switch on at the hold (4.0 mV with or without the comparator); droop is now at most 0.025 LSB (fast) with the clocked comparator on the plates.
   * - DR24
     - The power bench counted four codes with identical low bits, so every decision had 0.5 LSB of overdrive.
     - high
     - The counted codes are 45, 171, 118 and 226 (inputs at fractions of a code), the bench refuses codes that
       share their low four bits, and it prints the VDD, VREF and comparator shares. On those codes the
       converter drew 153.8 uW, over the limit, of which 8.6 uW went to a clkbuf_1 and an and2b_1 that made the
       comparator clock and toggled at 120 MHz with the comparator idle. One nor2b_1 from the CLK pin now makes
       CLKC.
     - power bench at tt (row analog_power), cases power_ramp, power_repeated_low_bits, power_dead_comparator
     - 148.8 uW at tt (limit 150): VDD 115.0 uW, of which the comparator 87.4 uW (1093 fJ a decision), and VREF 33.9 uW (3.39 pJ a conversion).
   * - DR25
     - A 10 fF capacitor stood in for the gate cascode's p-well diode, and the boost path's n-well on the boosted
       node had no junction at all.
     - medium
     - The boosted n-well has the kit's deep n-well diode (the model set has no n-well diode), 12 um2. The stall
       was traced to the kit model set's series resistance of 900e-12, an area value that ngspice applies in ohm:
       the same diode runs with 45 ohm or none. The cascode's p-well keeps an 11 fF capacitor of its junction value
       (an AC run of pw2dn at slow) and stands on the pending list as a kit finding.
     - switch and track benches, converter rows
     - Spread 11.6 to 18.2 ohm (limit 100), track SNDR 75.6 to 76.9 dB (limit 58), stress 1.031 of VDD at track start and 1.048 at the hold edge at slow, where the hold edge read 1.082 before; both stress rows stay pending.
   * - DR26
     - Static timing had DEC arrive at the falling edge, although a decision may take 3 ns.
     - high
     - DEC's input delay is half a period, the clock gate's 0.48 ns and the 3 ns decision limit. Each register
       takes DEC through one o21ai.
     - logic_flow (row logic_setup); conversion bench (row dec_setup_margin)
     - Setup slack 0.123 ns at slow. One DEC at slow, at the comparator's trip, settles short of the logic's
       0.564 ns setup time: pending.
   * - DR27
     - The reset test counted unknown outputs only, so a copy whose BOOST or DONE leaves reset high passed.
     - medium
     - The test also counts every output away from its reset value while RST_N is low (own row
       logic_reset_values), and a planted copy whose BOOST leaves reset high is caught.
     - logic_reset (rows logic_reset, logic_reset_values), test test_reset_test_checks_reset_values
     - 0 unknown outputs and 0 wrong reset values; the planted copy gives 0 unknown outputs and a nonzero count
       of wrong values.
   * - DR28
     - With a 2 ohm bench source the VREF droop row could not fail and said nothing about the reference the block
       needs.
     - medium
     - The datasheet states a VREF source impedance of 10 ohm or less, and every converter bench and dac_settle
       run behind 10 ohm. At slow a copy of dac_settle read the MSB step's droop at the next evaluation as 0.18
       LSB behind 10 ohm and 0.62 LSB behind 20 ohm.
     - conversion bench at every corner (row vref_droop), dac_settle
     - At most 0.021 LSB at slow behind 10 ohm (limit 0.25); dac_settle at most 0.045 LSB.
   * - DR29
     - CI took 64 to 121 minutes: model_sndr and the DAC fault reran whole switch and cdac decks, the ten
       conversions ran twice, and the comparator benches ran with 10 ps steps.
     - high
     - One conversion bench a corner; block runs that simulate only what the model reads; the DAC fault aimed at
       the model's DNL over a slow ramp (own row model_dnl); one ngspice process a command; floating-plate trials
       with 200 ps steps and a tighter truncation limit; switch and track loaded with arrays held through the
       drivers' resistance.
     - clean-clone ``.ci/run``
     - The clean-clone ``.ci/run`` took 32.1 minutes on 8 cores (``make test`` 1923 s), a little over the 30-minute
       aim, on a machine on which the unchanged model_sndr runs took 1.4 times as long as in the earlier 24.4-minute
       run. The spec rows took 228 core-minutes: model_sndr 57 for nine runs, offset_shift 54, offset 43,
       conversion 42 for three, decision 8, the rest 24. The three faults took 100 s with patch, build and rerun.
       The latest clean clone, of 3850763, with the same decks and values, took 43.8 minutes and 315 core-minutes,
       each bench 1.1 to 1.7 times as long, over both aims.
