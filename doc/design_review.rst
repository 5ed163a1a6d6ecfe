Design review
=============

The plan of wimsar was reviewed before any circuit was designed, and again later by a second reading of the plan
and the specification. The table below keeps every fault found, with the test or run that covers it and its
result on the current design. Unless a line says otherwise, the figures come from
``signoff run signoff/wimsar.toml`` on the schematic netlists (no block is drawn yet), with the corners of the
specification (tt; slow = ss, 1.62 V, -40 C; fast = ff, 1.98 V, 85 C).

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
     - decision bench at slow (row decision_time), pair overdrive printed by the decision and noise benches
     - decision_ns 2.38 to 2.52 ns over 30 samples (limit 3). Pair overdrive 164 to 169 mV at the start of
       evaluation, 220 mV in the noise bench's operating point at slow and Vcm 0.6. Met on the schematic, not
       yet on the extracted layout.
   * - DR2
     - Cutting off at Vcm plus a standard PMOS threshold leaves O1 near 1.6 V, so the ratio cannot fall below
       about 0.89, and an unequal held-open variant flatters it.
     - high
     - lvt pair, bounds on the O1 common mode at STOP, comparator_open equal to comparator but for a tied STOP
       and no timer.
     - energy bench at tt (row energy_ratio), o1_cm_stop_v printed
     - Ratio 0.647 at Vcm 0.6 and 0.572 at 0.15 (limit 0.75). O1 common mode at STOP 0.825 V and 0.652 V at tt
       (bound 1.1 V at Vcm 0.6). Lower bound, from ``signoff sim ... energy`` at each corner and an operating
       point of the latch NMOS: met at Vcm 0.6 (0.825, 0.905 and 0.715 V at tt, slow and fast), missed at Vcm
       0.075 and 0.005 (0.620 to 0.647 V against 0.666 V at tt and 0.739 V at slow, 0.529 and 0.542 V against
       0.601 V at fast). Listed in signoff/pending.
   * - DR3
     - The sampling gate has a dead band at slow for inputs between 0.7 and 1.2 V.
     - high
     - lvt devices in the transmission gate, own rows on the on-resistance spread.
     - switch bench at every corner and at fast with 1.62 V (rows switch_spread, switch_spread_crossing)
     - Not met: 1792 ohm at slow, 399 at tt, 182 at fast and 394 at the crossing (limit 100). The switch was
       shrunk for the gain error of the second review's case 3, which traded the spread away. Listed in
       signoff/pending with the attempts.
   * - DR4
     - At the MSB step the pull-ups from VREF are near threshold at slow, so the top plate is several LSB low.
     - high
     - pfet_01v8_lvt pull-ups in an n-well at VREF, one unit driver a unit so every group has the same time
       constant.
     - dac_settle bench at every corner (rows dac_settle_fall, dac_settle_rise), conversion row at slow
     - Fall error 0.011 to 0.073 LSB, rise error 0 to 0.190 LSB 3 ns after the driver edge (limit 0.25).
       Conversion at slow within 1 LSB.
   * - DR5
     - With STOP inverted the ten conversions at tt stay right, so a fault aimed at them escapes.
     - medium
     - The timer fault is aimed at energy_ratio.
     - fault timer_polarity in signoff/wimsar.toml
     - With the patch the ratio rose to 0.895 at Vcm 0.6 and 0.806 at 0.15 in a copy of the tree at tt
       (``signoff sim ... energy``), above the 0.75 limit. The fault entry reruns it in every sign-off run.
   * - DR6
     - At fast the unit shrinks to about 26 fF, so 45 fF of top-plate parasitic already costs 1.6 LSB at the code
       ends.
     - high
     - No dummy unit, 75 fF of top-plate parasitic designed at fast.
     - cdac bench at every corner (row cdac_parasitic), conversion row at fast
     - 63.3 fF at tt, 65.6 at slow and 74.2 at fast, channel charge included. Conversion at fast within 2 LSB.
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
     - DAC fault on sndr
     - Not run yet: the model and its sndr bench are not built (listed in signoff/pending).
   * - DR9
     - Returning the array to VREF while the inputs hold the top plates costs about 5.6 pJ a conversion.
     - medium
     - The array returns at edge 11 while the top plates float.
     - power bench at tt (row analog_power), vref_energy_pj printed
     - VREF energy 3.63 pJ a conversion, above the plan's 2.8 pJ estimate, and analog power 141.6 uW (limit
       150). The gap to the estimate is not explained yet.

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
     - The interface cells are transistors in every converter run, and a row holds their delay. The flow's port
       constraints on DACP, DACN, CMP_EN and DEC are still to be written.
     - conversion bench (row dac_delay, at most 1.17 ns)
     - 0.73 ns at tt, 0.98 ns at slow and 0.70 ns at fast, from ``signoff sim`` at each corner. The flow
       constraint is listed in signoff/pending.
   * - 2
     - Turning off only the tail lets the input pair join O1P to O1N at low common mode, so latch mismatch
       decides the low bits.
     - high
     - STOP also opens a transmission gate between each pair drain and its O1 node.
     - offset bench at Vcm 0.075 and 0.005 V (row offset_low_common_mode, 10 samples)
     - Confirmed: before the fix the O1 difference halved within 0.2 ns at Vcm 0.15. After it the sigma over 10
       samples is 4.5 and 5.1 mV at tt and 4.2 and 4.8 mV at fast (Vcm 0.075 and 0.005), but 15.6 and 23.0 mV
       at slow, where the cut comes with O1 only 45 to 60 mV above the latch NMOS threshold (DR2's lower
       bound). Open at slow and listed in signoff/pending.
   * - 3
     - The sampling switch's channel charge at turn-off rises with the input and acts as some 55 fF more
       top-plate parasitic, which breaks the gain budget at fast.
     - high
     - The channel charge is counted in the parasitic row, and the switch was shrunk from 48/16 um to 16/6 um.
     - cdac bench (row cdac_parasitic), conversion rows
     - Confirmed: 59.7 fF of channel charge at fast with the first switch, 129 fF in all, and 3 LSB of code
       error at tt. With the smaller switch the parasitic is 74.2 fF at fast and the conversions are within 1
       LSB at tt. The on-resistance spread is now out of budget (DR3), so the case stays open.
