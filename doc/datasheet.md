# wimsar datasheet

wimsar is an 8-bit, 10 MS/s differential successive-approximation ADC hard block in SKY130 for the I/Q baseband
of a low-power radio receiver. It samples on the top plates of two binary MIM arrays and resolves the code by
monotonic downward switching, with a double-tail comparator whose preamplifier is cut off by a timer near its peak
differential gain. There is no trim: every offset in this datasheet is untrimmed.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| VREF | supply | 1.2 V reference, supplies the DAC drivers, decoupled inside the block |
| VINP, VINN | analog input | 0 to VREF each |
| CLK | input | 120 MHz |
| RST_N | input | active low, asserted asynchronously, released on a CLK edge |
| DATA[7:0] | output | offset binary, code = floor((VINP - VINN) / LSB) + 128, clamped to 0..255 |
| DONE | output | high for one CLK cycle when DATA changes |

## Timing

A conversion takes twelve CLK cycles, and cycle n starts at rising edge n. SAMPLE is high for cycles 0 to 2 (25 ns
of tracking) and falls at edge 3; the sampling NMOS is plainly driven in cycle 0 and bootstrapped in cycles 1 and 2.
The comparator evaluates while CLK is low in cycles 3 to 10, and the logic takes each decision at the next rising
edge. DATA loads at edge 11 and DONE is high for that cycle.

While RST_N is low the switches are open, the comparator is idle and every bottom plate is at VREF, so the boot
capacitors charge. After RST_N is released, the logic synchronises it and then runs the idle cycles 3 to 11 with the
comparator and DAC at rest, so the first SAMPLE rise comes at least one 75 ns hold later (87.5 ns in the converter
bench, which releases RST_N half a cycle before a rising edge). The first DONE follows one conversion after that. That
first conversion is already right: every code bench counts it.

## Performance

The figures and the runs that made them are in the README's table of results.
