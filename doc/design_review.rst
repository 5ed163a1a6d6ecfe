Design review
=============

The plan of wimsar was reviewed before any circuit was designed, again by a second reading of the plan and the
specification, and a third time on the first transistor-level converter. The tables below keep every fault found,
with the test or run that covers it and its result on the current design.

Unless a line says otherwise, a figure comes from ``signoff run signoff/wimsar.toml`` at the specification's
corners (tt; slow = ss, 1.62 V, -40 C, resistors and capacitors high; fast = ff, 1.98 V, 85 C, low). In those runs
comparator_core and cutoff_timer are their C-only extractions from the Magic layouts, and every other block is its
schematic with estimated wire loads. signoff's own table labels every row of that configuration "on the
schematic"; the run folders' ``cells.spice`` holds the extracted netlists of the two drawn cells.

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
     - 2.46 to 2.90 ns on the extracted cells (limit 3). The benches no longer print the pair's overdrive, because
       the extraction renumbers the devices that the probe named.
   * - DR2
     - Cutting off at Vcm plus a standard PMOS threshold leaves O1 near 1.6 V, so the ratio cannot fall below
       about 0.89, and an unequal held-open variant flatters it.
     - high
     - lvt pair, comparator_open equal to comparator but for a tied STOP and no timer. The lower bound on the O1
       level at STOP is closed in favour of the cut-off timing row (see DR14).
     - energy bench at tt (row energy_ratio), o1_cm_stop_v printed
     - 0.743 at Vcm 0.6 and 0.657 at 0.15 on the extracted cells (limit 0.75), O1 common mode at STOP 0.58 and
       0.49 V. The stretch ratio of 0.5 is missed.
   * - DR3
     - The sampling gate has a dead band at slow for inputs between 0.7 and 1.2 V.
     - high
     - Bootstrapped NMOS and a minimum lvt PMOS (DR10).
     - switch bench at every corner and at fast with 1.62 V (rows switch_spread, switch_spread_crossing)
     - 10.4 to 14.7 ohm of spread, 20.0 ohm at the crossing (limit 100).
   * - DR4
     - At the MSB step the pull-ups from VREF are near threshold at slow, so the top plate is several LSB low.
     - high
     - pfet_01v8_lvt pull-ups in an n-well at VREF, one unit driver a unit.
     - dac_settle bench at every corner (rows dac_settle_fall, dac_settle_rise), conversion row at slow
     - Fall error at most 0.029 LSB and rise error at most 0.005 LSB 3 ns after the edge (limit 0.25), with the
       pull-up now 0.6 um for power. Conversion at slow exact at every code.
   * - DR5
     - With STOP inverted the ten conversions at tt stay right, so a fault aimed at them escapes.
     - medium
     - The timer fault is aimed at energy_ratio.
     - fault timer_polarity
     - Caught: in the sign-off run the patched copy fails energy_ratio at tt, with ratios of 1.329 and 1.359
       (limit 0.75).
   * - DR6
     - At fast the unit shrinks to about 26 fF, so 45 fF of top-plate parasitic already costs 1.6 LSB at the code
       ends.
     - high
     - No dummy unit, top-plate parasitic budgeted (DR12).
     - cdac bench at every corner (row cdac_parasitic), conversion row at fast
     - 45.4 fF at fast, 47.1 at tt, 49.8 at slow (row now 53). Conversion at fast within 1 LSB.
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
     - fault dac_unit on sndr
     - Caught: with the patch the model gives 36.3 to 36.6 dB at every corner and sample (limit 46), against 47.7
       to 48.4 dB without it. The model reads each group's capacitance from the units bench on the patched array.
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
     - 1.790 ns at tt, 1.894 at slow, 1.778 at fast with the routed logic (limit 1.17). Not met and listed, with
       four attempts in doc/failures.md. The ten conversions stay exact at slow, where the DAC has about 2.3 ns
       left to settle.
   * - 2
     - Turning off only the tail lets the input pair join O1P to O1N at low common mode, so latch mismatch
       decides the low bits.
     - high
     - STOP also opens a transmission gate between each pair drain and its O1 node.
     - offset bench at Vcm 0.075 and 0.005 V (row offset_low_common_mode, 10 samples)
     - 5.25 to 5.62 mV at tt and slow, 5.91 and 6.04 mV at fast. Not met at fast and Vcm 0.005 (limit 6), listed.
   * - 3
     - The sampling switch's channel charge at turn-off rises with the input and acts as more top-plate
       parasitic.
     - high
     - The channel charge is counted in the parasitic row, and the bootstrapped NMOS carries a nearly constant
       charge.
     - cdac bench (row cdac_parasitic), conversion rows
     - 45.4 to 49.8 fF, channel charge included. Closed.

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
     - 75.9 dB at tt, 74.7 at slow, 77.5 at fast, 74.0 at the crossing (limit 58). Model SNDR 48.3 to 48.4 dB at
       tt, 47.7 to 48.2 at slow and 47.9 to 48.0 at fast, three samples a corner (limit 46).
   * - DR11
     - A gate lifted to VIN + VDD meets a drain still at the previous sample at track start.
     - high
     - The NMOS turns on plainly in cycle 0 and is boosted from edge 1 (BOOST), the pull-down is cascoded, and
       the boot-path wells sit on the boosted node.
     - switch bench, largest terminal-pair voltage over VDD (rows switch_stress, switch_stress_crossing,
       switch_hold_stress)
     - Not met: 1.026 to 1.032 of VDD at track start, from ringing on logic-level nodes (the boosted gate stays
       within VDD), and 1.082 at slow at the hold edge, from the gate cascode. Six attempts in doc/failures.md,
       listed.
   * - DR12
     - 75 fF of top-plate parasitic at fast leaves no margin for an untrimmed offset at the code ends.
     - high
     - Minimum PMOS, bootstrapped NMOS, budget of 53 fF with the switch charge.
     - cdac bench (row cdac_parasitic, now 53 fF), conversion rows
     - 45.4 fF at fast. Worst conversion error 0 LSB at tt and slow, 1 LSB at fast.
   * - DR13
     - An offset that moves with the common mode misplaces the transitions of the early bits.
     - high
     - Timer and preamplifier retuned (DR14), kick of the held O1 pair.
     - offset_shift bench (rows offset_shift_150, _75, _5, 30 samples); model_sndr, which takes each sample's
       offset at Vcm 0.6, 0.15, 0.075 and 0.005 V
     - 1.32 to 1.61 mV at tt, 1.73 to 2.33 at slow, 1.06 to 1.38 at fast (limit 3.75). Model SNDR at least 47.7 dB
       over the nine samples (limit 46).
   * - DR14
     - At slow and low common mode the cut came 0.3 ns after the O1 difference peaked.
     - high
     - The timer copies one preamplifier half (lvt start switch, INP/INN-gated lvt starving pair), the tail is
       hvt so that the preamplifier's corner spread meets the timer's, and a kick from STOP through two MIM
       capacitors lifts the held O1 pair by about 0.25 V so that the latch fires at low common mode.
     - cutoff bench (row cutoff_timing, every corner, Vcm 0.6, 0.15, 0.075, 0.005), offset rows
     - 2.01 to 3.79 (limit 0.9). Offset sigma 2.95 to 4.55 mV over 30 samples at Vcm 0.6 and 0.15 at every
       corner (limit 6). The lower bound on the O1 level at STOP is closed: at slow and low common mode the
       held-open peak comes at an O1 level near 0.47 V, below the 0.59 V latch threshold, so a cut at peak gain
       cannot also meet that bound; the cut-off timing row replaces it, and the kick gives the latch its drive.
   * - DR15
     - The boot capacitors start empty, and an operating point would set the boosted node by gmin.
     - high
     - Reset holds SAMPLE, BOOST and CMP_EN low with the array at VREF, and the first SAMPLE rise comes 87.5 ns
       after reset is released. Benches start the boot capacitors at 0 V.
     - conversion rows, which count the first conversion after reset; model_agreement and the model's
       testbench, which start from reset as the transistor bench does
     - All ten codes right at slow, within 1 LSB at tt (the first conversion after reset) and at fast (limit 2).
       The model agrees within 1 LSB at every corner.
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
     - 147.7 uW (limit 150), 13 uW over the 135 uW target: the comparator, which now decides at low common mode
       with its layout loads, draws 1054 and 1079 fJ a decision at Vcm 0.6 and 0.15. Before this sizing it drew
       1227 and 1402 fJ and the converter 172.6 uW (doc/failures.md).
