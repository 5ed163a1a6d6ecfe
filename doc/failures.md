# Design failures

Each failure met while designing, with its cause and the fix. Figures are from the schematic at tt unless a corner
is named.

## Comparator

**Timer far too slow.** O1 reached 1.6 V before STOP and the energy ratio was 0.98, so the cut-off saved almost
nothing. The starving pair's length was too long. We shortened it and retuned the delay together with the O1
capacitors.

**Clocking overhead held the ratio near 0.73.** The clock buffer and tail-gate drive were too large a share of the
held-open energy. A smaller tail and a larger O1 capacitor (6 x 6 um MIM, about 76 fF) brought the ratio to about
0.65.

**Offset 6.4 mV at Vcm 0.6.** The latch devices were at minimum size, so their mismatch reached the input through
the small preamplifier gain. Enlarging them brought the sigma to 2.2 mV over 10 samples.

**O1 difference collapsed after STOP at low common mode.** With only the tail cut, both pair devices stayed on and
joined O1P to O1N through the tail node (46 mV fell to 23 mV within 0.2 ns at Vcm 0.15). A transmission gate on each
side, opened by STOP, now isolates O1 from the pair's drains.

**Short-channel pair made offset worse.** A 40/0.375 pair gave a sigma of 14.8 mV and a later cut-off. We went back
to 20/0.75.

**Decision bench failed in one direction.** The NAND latch loaded OUTP and OUTN differently depending on the value
it held, which showed as more than 1 mV of hysteresis. A buf_1 on each latch input now gives equal loads.

**Both latch inputs low near balance, not fixed yet.** Close to its trip the core's outputs fall together before
they part, to about 0.72 V 1.5 ns after the clock at tt (the sequence bench's deck, decision 3 after a low decision,
50 uV below its trip), so both buffers drive the NAND latch low and DEC goes high until the core resolves. A
decision that lowers DEC therefore waits for the core (3.0 ns at 15 uV from the trip at tt), a decision that raises
it shows after about 1.5 ns whatever its overdrive, and a low decision that resolves after the clock edge is read
as high. The model's figures come from DEC as the logic samples it, so they carry this. The fix belongs in the latch
inputs, whose thresholds the common-mode fall of OUTP and OUTN must not reach.

**Larger tail traded offset for speed.** A 12 um tail gave 2.2 ns decisions at slow but 9.6 mV offset sigma at Vcm
0.15, because the cut came later relative to peak gain. We kept 6 um (2.5 ns).

**Offset at the lowest common modes at slow, fixed by the cut timing below.** With the isolation gates the offset sigma at Vcm 0.075
and 0.005 V was 4.2 to 5.1 mV at tt and fast, but 15.6 and 23.0 mV at slow (10 samples). The likely cause: at slow
the timer cuts the preamplifier when the O1 common mode is 0.634 to 0.647 V, only 45 to 60 mV above the 0.589 V
threshold of the latch NMOS, so the latch's own mismatch decides. A longer cut-off delay at low common mode has not
been tried yet; the row is on the pending list.

**Cut far from the preamplifier peak at low common mode, fixed at Vcm 0.15 V and below except at fast.** The cutoff bench (1 mV input, schematic)
puts STOP 0.24 to 0.28 ns after the held-open O1 peak at slow and Vcm 0.15 to 0.005, where the difference has
fallen to 0.40 to 0.48 of its peak, and 0.08 ns late at tt (0.81 to 0.85). The peak sits at an O1 common mode of
about Vcm + |Vtp| of the lvt pair, near 0.46 V at slow, which is below the 0.59 V threshold of the latch NMOS. A cut
at the peak therefore leaves the latch without drive unless the held O1 pair is lifted. Attempts, each run with
`signoff sim signoff/wimsar.toml cutoff` at all corners:

| Attempt | Change | Result |
|---|---|---|
| 1 | common-mode kick (inverter from STOPB, two 3 x 3 um MIM from KICK to O1P and O1N), timer start switch MSW as lvt 2/0.35 | ratio at slow and low Vcm 0.66 to 0.71, tt 1.0, fast 0.6 V 0.88; O1 is lifted by 0.24 V after the cut |
| 2 | as 1, tail 4 um instead of 6, starving pair L = 1 instead of 2, MB1N 0.84 um, MI1N 1 um, 2 x 2 um MIM on N2 | tt 0.97 to 1.01, fast 0.81 to 0.92, slow low Vcm 0.58 to 0.62; offset sigma at slow (10 samples) 1.72, 6.82, 6.83, 5.72 mV at Vcm 0.6, 0.15, 0.075, 0.005 against 3.73, 9.74, 15.6, 23.0; energy 1054 fJ a decision at tt (ratio 0.742) against 880 fJ |
| 3 | as 2, start switch on the drain side of the starving pair, so the pair keeps its channel through reset | the timer got 2.5 times faster; slow 0.90, tt 0.49 to 0.57, fast 0.29; the timer's delay spreads 2.5 times from fast to slow against 1.75 times for the preamplifier peak |
| 4 | as 3, a 20 to 40 um res_high_po_0p35 limiting the ramp current | slow to fast spread 2.25, and the ramp lost its common-mode dependence |
| 5 | as 2, O1 MIM 4.5 x 4.5 um, kick MIM 2.5 x 2.5 um, N2 MIM 1.5 x 1.5 um, for energy | 898 fJ a decision, ratio 0.753 at Vcm 0.6, over the 0.75 limit |

After this first series the landed circuit was unchanged. Attempt 2 shows that timing and the kick bring the offset close to the rows, but the
timer's delay spreads more across corners than the preamplifier peak does, because the starving pair's fixed gate
delays and its square-law current both grow at slow. The energy of the kick and of the larger timer must be paid
back elsewhere before such a change can land.

A second series started from the extracted wire loads of comparator_core, entered as capacitors to VSS in the
schematic (TAIL 83 fF, of which 52 fF is the input pair's n-well, DN and DP 17 fF, O1P and O1N 11 fF, CLK 10 fF, STOPB
12.5 fF and so on), and 3 fF on each internal node of cutoff_timer. Unless a corner is named, cutoff figures are from
`signoff sim signoff/wimsar.toml cutoff --corner C` at tt, slow and fast, energy from `energy --corner tt` and the
decision time from `decision --corner slow` with 30 samples.

| Attempt | Change | Result |
|---|---|---|
| 6 | landed circuit with the extracted loads | no latch decision in the cutoff bench at Vcm 0.15 V and below at any corner, because the O1 common mode at STOP fell to 0.32 V at tt; 1141 fJ a decision, ratio 0.634 |
| 7 | as 6, input pair body and well on VDD, TAIL estimate 31 fF | 1076 fJ; still no decision at low common mode |
| 8 | as 7, O1 MIM 4.5 x 4.5 um, kick from STOP through a 2.6 x 2.6 um MIM to each of O1P and O1N | tt 0.93 to 0.94 everywhere, fast 0.91 to 0.93 at low Vcm but 0.79 at 0.6, slow 0.52 to 0.54 at low Vcm; 1233 fJ, ratio 0.739 |
| 9 | as 8, about thirty timer variants: lvt start switch, starving L from 0.75 to 4 um, first inverter P heavy or N heavy, larger STOP driver, a MIM from VS to N2, a 1/14 replica of one preamplifier half with a MIM ramp | the timer's delay from CLK grows 1.5 to 1.7 times from tt to slow, the preamplifier peak 1.33 times; a variant right at tt is 0.2 ns late at slow (0.54 to 0.57); one of them gave 3.9, 6.8, 7.5 and 8.2 mV offset sigma at slow (30 samples) |
| 10 | as 8, O1 MIM 3.5 x 3.5 um, kick 2.2 x 2.2 um, lvt tail 8 um | decision 2.73 to 2.80 ns at slow (2 samples), against 3.08 to 3.33 ns (30 samples) with the 6 um lvt tail |
| 11 | as 10, tail regular pfet 8/0.15 or hvt 8/0.15 | the peak spreads 1.42 (regular) and 1.48 (hvt) times from tt to slow, close to the timer; hvt kept; hvt 6/0.15 gave 3.62 ns decisions |
| 12 | a second INP/INN-gated pair from N2, so that STOP waits for N2 to pass Vcm + abs(Vtp) | the delay at Vcm 0.6 over that at 0.005 rose only from 1.57 to 1.79 at slow; ratio 0.846 |
| 13 | timer faster, STOP at 1.38 to 1.47 ns at slow and Vcm 0.6 | decision 3.04 to 3.61 ns at slow: a cut before the latch starts leaves it too little preamplifier gain at 1 mV beyond the trip point |
| 14 | isolation PMOS regular 2/0.15 or lvt 1/0.35 | the held-open variant's energy fell more than the comparator's; ratio 0.752 to 0.769 |

The circuit this series ended with, since resized for energy (below): hvt tail 8/0.15, O1 MIM 3.5 x 3.5 um, kick MIM 2.4 x 2.4 um from STOP, input pair
body on VDD, latch PMOS 0.6/0.3, and a timer that copies one preamplifier half at about 1/14 (lvt start switch 0.84/0.35,
starving pair lvt 1.4/0.57, a 1 x 1 um MIM ramp capacitor) ahead of an N-heavy first inverter. Its cut timing is 0.90 to
0.95 at every corner for Vcm 0.15 V and below, except 0.85 and 0.89 at fast for 0.15 and 0.075 V. At Vcm 0.6 V it is
0.86, 0.74 and 0.60 at tt, slow and fast: the held-open variant's peak there is the start of its latch, at an O1 level
the replica cannot see, and a later cut at tt costs more energy than the 0.75 ratio leaves. The slow decision time
(2.86 ns) bounds how early the timer may fire at slow and Vcm 0.6.

**Comparator energy above the power budget with the extracted loads, not fixed yet.** With the extracted wire loads
the landed comparator drew 1141 fJ a decision at tt and Vcm 0.6 V (`signoff sim signoff/wimsar.toml energy --corner
tt`), and the converter 155.0 uW (`power --corner tt`, limit 150). The circuit above draws 1125 fJ at Vcm 0.6 V and
1275 fJ at 0.15 V, and the converter 171.8 uW, because it now decides at low common mode and pays the kick. Split by
supply branch at tt and Vcm 0.6 V (one test deck with a source for each branch, schematic), the decision costs about
440 fJ in the tail branch, much of it the channel charge of the 15 um2 input devices, which TAIL builds and drops every
cycle, 155 fJ in the latch, 230 fJ in the timer (130 fJ of it driving STOP with the isolation gates and the kick), 80 fJ
in the clock buffer, 75 fJ in the tail gate, 70 fJ on STOPB and 40 fJ on CLKB. Smaller O1 MIM (3 x 3 um), a smaller
STOP inverter (1/0.5) and a smaller STOP driver (1.2/0.6) each left the energy within 25 fJ and raised the ratio. Only
the ratio row (0.741 and 0.725) is met.

**Energy on the extracted cells.** With both cells extracted the timer cut late (O1 common mode 0.73 V at STOP at tt)
and the comparator drew 1227 and 1402 fJ a decision at Vcm 0.6 and 0.15 V, a ratio of 0.843 and 0.834, with the
converter at 172.6 uW. Unless stated, energy and ratio come from `signoff sim signoff/wimsar.toml energy --corner tt`
(Vcm 0.6 / 0.15 V), the decision time from `decision --corner slow --samples 10`, the cut timing from `cutoff` at tt,
slow and fast and power from `power --corner tt`, all on the extracted cells. The decision bench reads the input pair's
overdrive from the schematic device name (xminp), which the extracted netlist does not carry, so it prints nothing on
the layout. Its decision times here come from a scratch copy of the bench without that probe.

A deck with one supply for each branch (tt, Vcm 0.6 V, attempt 7) split the decision as follows: clock buffer and
decision latch 115 fJ, tail and input pair 323 fJ, latch 148 fJ, STOPB inverter 97 fJ, tail gate drive 77 fJ, CLKB
38 fJ and the timer 285 fJ, of which 189 fJ is the STOP driver charging the kick capacitors, the isolation gates and
the STOP wiring. The tail gate rose 0.3 ns after STOP at tt, so the tail kept charging DN and DP after the cut.

| Attempt | Change | Result |
|---|---|---|
| 1 | starving pair 2/0.57 | 1235 / 1433 fJ, ratio 0.848 / 0.853; the pair's drain load slows the ramp at low Vcm |
| 2 | start switch MSW 1.68/0.35, then 2.4/0.35 | 1184 / 1346 and 1176 / 1338 fJ, ratio 0.813 / 0.801 and 0.807 / 0.796; decision 3.51 ns with 1.68 |
| 3 | as 2 (2.4), tail 6 or 5 um | ratio 0.762 / 0.733 and 0.734 / 0.697; the slow decision bench finds no decision in the cycle for most samples |
| 4 | O1 MIM 2.5 um, kick MIM 1.8 um, latch inputs 4/0.5, each alone | ratio 0.870 / 0.843, 0.798 / 0.784 and 0.844 / 0.824 |
| 5 | tail gate pull-up MGP2 3 um, STOPB pull-down MSTN 2 um | 1184 / 1321 fJ, ratio 0.810 / 0.784, decision 2.79 ns |
| 6 | as 5, tail 6 um, O1 MIM 2.8 um | 1110 / 1212 fJ, ratio 0.810 / 0.761, decision 2.66 ns; without 5 it was 1146 / 1281 fJ and 162.9 uW |
| 7 | as 6, MSW 1.2 um | 1084 / 1176 fJ, ratio 0.790 / 0.738, decision 2.82 ns |
| 8 | as 7, MSTP 0.5 um, MB2N 0.42 um, MI1P 0.42 um | 1043 / 1124 fJ, ratio 0.760 / 0.705, decision 2.99 ns |
| 9 | as 8, MSW 0.84 um, isolation devices 1 um | ratio 0.802 / 0.741: the held-open variant lost 60 fJ of O1 and DN load |
| 10 | as 8, latch inputs 7/0.5 | ratio 0.743 / 0.692, decision 3.00 ns; with MSW 1 um 0.756 and 2.72 ns, 152.6 uW; fails DRC, the NMOS row has room for 6 um |
| 11 | as 8, kick MIM 2.7 um, with latch inputs 6/0.5 or 6/0.6 | ratio 0.769 and 0.752, decision 2.80 and 2.90 ns |
| 12 | as 11 (6/0.6), tail 5 um, MSW 0.84 um | 1057 / 1132 fJ, ratio 0.745 / 0.690, decision 2.93 ns, 151.2 uW |
| 13 | as 12, MSW 2.4 um and a smaller starving pair (0.84/0.57, 0.7/0.57, 0.6/0.57, 0.6/0.5) | the STOP delay at slow over tt (Vcm 0.6 V) rose from 1.85 to 1.93, 2.00, 2.08 and 2.01; with 0.7/0.57 1054 / 1079 fJ, ratio 0.743 / 0.657; with 0.6/0.5 1036 / 1066 fJ, ratio 0.731 / 0.650, decision 2.92 ns (30 samples) and 146.7 uW, but noise 1.53 mV at fast and Vcm 0.15 V against 1.10 mV before |
| 14 | as 13, tail 4 um, with O1 MIM 2.4 um and kick MIM 3 um | ratio 0.703 / 0.618 but decision 3.22 ns; with both 0.730 / 0.642, 2.80 ns and 145.0 uW, but offset sigma at fast (10 samples) 6.6 and 6.9 mV at Vcm 0.15 and 0.005 V against 4.8 and 5.6 mV before, and a mean offset near -8 mV |

The noise bench reads the same device name, so noise is taken on the schematic (`noise --corner fast --schematic`,
Vcm 0.15 V): 1.18 mV for attempt 12, 1.39 and 1.40 mV for the starving pairs 0.7/0.57 and 0.6/0.57 of attempt 13
before nrd and nrs followed the new widths (1.46 mV after), and 1.53 mV for 0.6/0.5. The shorter integration before an earlier cut widens the noise bandwidth.

Attempt 13 with the 0.7/0.57 starving pair met the energy and power rows, and the cells now carry it. The offset row
it moves was not met before either: the full run on the earlier sizes gave 6.23 mV at slow and Vcm 0.005 V. Its full run on the extracted cells: ratio 0.743 and 0.657 (1054 and 1079 fJ), 147.7 uW,
decision 2.90 ns at slow (30 samples), cut timing 2.01 or more at every corner and common mode, offset sigma 3.9, 3.9
and 4.5 mV at tt, slow and fast (Vcm 0.15 V, 30 samples), noise 1.46 mV at fast on the schematic, timer tracking
0.79 at fast (0.89 before), but offset_low_common_mode 6.04 mV at fast and Vcm 0.005 V (10 samples, 5.61 mV before).
The 0.6/0.5 pair kept that row (5.87 mV) and lost noise (1.53 mV). core_decision at slow is 2.03 ns with the 5 um
tail against 1.77 ns before, within that row's 3 ns.

The cut at slow bounds everything else: the hvt tail makes the preamplifier's peak 3.1 times
later at slow than at tt, while the timer slowed only 1.85 times, so a cut early enough to save energy at tt left the
latch too little O1 at slow. A starving pair that sets most of the delay follows its square law at slow, which widens
the timer's spread to about 2, and a wider kick restores the latch's drive at slow.

**Decision time over 3 ns on floating plates.** The comparator benches drove each input through 100 ohm onto 4 pF,
which restores the evaluation kick within about 0.4 ns, while in the converter the top plates float. The offset,
decision and offset_shift benches now sample the input through sample_switch onto the two arrays, hold, and evaluate
half a cycle later, as in the converter. The offset and decision benches then close the switch again in the same
transient and evaluate twice more, and a second search on that driven evaluation runs in step with the first, so each
run also prints the driven figure (offset_driven_mv, decision_driven_ns). The floating evaluation always comes first
after the reset. With `decision --corner slow --samples 30` on the extracted cells the decision time 1 mV beyond each
sample's offset is 2.76 to 3.12 ns on floating plates, and three of the 60 values are over the 3 ns limit (3.122 and
3.045 ns for sample 5, 3.010 ns for sample 20). The driven decisions of the same runs read 2.74 to 3.10 ns, and the
floating one is 0.02 to 0.04 ns slower than the driven one in the same direction of each sample. Both searches find
the same offsets at slow within 0.09 mV. The row is open.

The offset moves more at fast. There each evaluation lifts both floating plates by about 22 mV and moves their
difference by less than 0.1 mV (sample 1, read on the plates through the first evaluation). So the shift does not
come from an unequal kick on the plates, and its cause has not been isolated yet. At Vcm 0.6 V over 30 samples (`offset --corner C --samples 30`):

| Corner | Floating sigma | Driven sigma | Floating mean | Driven mean | Floating less driven, each sample |
|---|---|---|---|---|---|
| tt | 3.97 mV | 3.94 mV | -3.72 mV | -3.52 mV | -0.47 to 0.03 mV |
| fast | 4.39 mV | 4.03 mV | -6.72 mV | -5.21 mV | -2.93 to -0.23 mV |

**Cut-off timing row could not fail.** The row divided the comparator's own O1 difference at STOP by the held-open
variant's peak. At STOP that difference already carries the kick through the kick capacitors and the start of the
latch, so the row read 2.0 to 3.7 and a cut 0.3 ns late would still have read above 1. The figure is now the
held-open variant's O1 difference at the moment of the cut (STOP's half swing in the comparator) over its own largest
difference before its latch outputs fall below 0.9 VDD. Both variants are the same circuit until STOP moves, so the
figure is at most 1. A cut that comes after either latch has left reset prints no figure, and the comparator's own
ratio is printed beside it as cut_over_open_peak. With `signoff sim signoff/wimsar.toml cutoff --samples 0` on the
extracted cells:

| Corner | Vcm 0.6 V | 0.15 V | 0.075 V | 0.005 V |
|---|---|---|---|---|
| tt | 0.995 | 0.978 | 0.972 | 0.965 |
| slow | 0.958 | 0.971 | 0.971 | 0.973 |
| fast | 0.901 | 0.884 | 0.879 | 0.871 |

The comparator's own ratio reads 2.01 to 3.80 on the same runs. At slow and Vcm 0.6 V the held-open difference at the
cut is 3.32 mV against a peak of 3.46 mV at 1.58 ns after the edge. The 7.2 mV it reaches later comes at 2.38 ns,
after its latch outputs left reset at 2.09 ns, so it is latch kickback and not preamplifier gain. The row misses at
fast and Vcm 0.15 V and below, where STOP comes 0.09 ns after the held-open peak (0.45 against 0.36 ns), while at
slow it comes 0.07 to 0.17 ns before it.

We tried to bring STOP forward at fast by lowering the trip point of the timer's first inverter with a wider or
shorter MB1N, which should gain most at fast, where the NMOS threshold is lowest. Each attempt changed xschem/cutoff_timer.sch and
layout/cutoff_timer.tcl together and was run on the extracted cells with `cutoff --samples 0` at every corner,
`energy --corner tt`, `noise --corner fast` and `decision --corner slow --samples 4`:

| Attempt | MB1N | Cut-off timing (lowest of four Vcm) | Other rows |
|---|---|---|---|
| landed | 0.84/0.2 | tt 0.965, slow 0.958, fast 0.871 | ratio 0.7435 / 0.657, decision 2.974 ns (floating, worst of 4 samples) |
| 1 | 1.26/0.2 | tt 0.974, slow 0.962, fast 0.892 | not run |
| 2 | 1.68/0.2 | tt 0.977, slow 0.963, fast 0.900 (0.8997 at 0.005 V) | not run |
| 3 | 1.68/0.15 | tt 0.986, slow 0.950, fast 0.926 | ratio 0.736 / 0.648, noise 0.79 / 0.99 mV at fast, decision 2.993 ns (floating, worst of 4 samples) |

Attempt 3 meets the cut-off timing row at every corner and common mode and keeps the energy and noise rows, but it
cuts 0.02 ns earlier at slow and takes the floating decision time of the same four samples from 2.974 to 2.993 ns,
against 3 ns. It has not been run on the offset rows at 30 samples, nor through DRC and LVS, so the cells keep the
landed timer and the row stays open.

**Energy ratio over 0.75 on floating plates near the trip, not fixed yet.** The energy bench drove each input
through 100 ohm onto a fixed 4 pF, clocked CLKC from a buf_2 and centred its inputs on zero, and read 0.745 at tt and
Vcm 0.6 V. It now samples the inputs through sample_switch onto held arrays in every high phase and releases them
0.5 ns before the CLK fall, clocks each comparator through a nor2b_1 gate as in the converter, searches the
comparator's trip on the same fixture after four warm-up decisions, and takes the ratio over groups of four decisions
of alternate sign at 1, 20 and 200 mV about that trip. The worst group sets the figure. Its trip searches first ran
with the default truncation-error limit, which at Vcm 0.15 V put the trip 3 mV away from the one that the decisions
met, so that DEC never moved in the 1 mV group; the bench now sets trtol = 0.5 as the floating-plate fixture does. On
the cells of commit 7e44512 the groups read 0.770, 0.750 and 0.753 at Vcm 0.6 V and 0.687, 0.669 and
0.670 at 0.15 V, about trips of -2.59 and -3.38 mV (`signoff sim signoff/wimsar.toml energy --corner tt`).

A copy of an earlier cut of the bench (below) with a supply for each part (tt, Vcm 0.6 V) split a decision as follows, comparator against
held-open variant: clock buffer 89 and 90 fJ, core 644 and 1290 fJ at 200 mV but 659 and 1308 fJ at 1 mV, timer 296 fJ,
latch input buffers 24 and 24 fJ at 200 mV but 36 and 25 fJ at 1 mV, decision latch 20 and 20 fJ at 200 mV but 20 and
0 fJ at 1 mV. Near the trip the core's outputs hang near mid-rail, so the comparator pays about 27 fJ more in its latch
and the buffers behind it, and the held-open variant, whose own trip lies more than 1 mV away, does not flip its
latch. Each attempt ran `energy --corner tt` and `decision --corner slow` on an earlier cut of the bench (a nor2b_2
clock gate and the default truncation limit), which read 0.772 and 0.688 on the unchanged cells:

| Attempt | Change | Ratio at Vcm 0.6 / 0.15 V | Decision time at slow |
|---|---|---|---|
| 1 | latch inputs through nor2_1 gates wired as inverters into a NOR set-reset latch, in both variants | 0.769 / 0.685 | 3.216 ns, 30 samples (3.034 ns before) |
| 2 | as 1 with inv_1 inputs and a nor2_2 driving DEC | 0.774 at 0.6 V | 3.037 ns, 30 samples |
| 3 | as 1 with the nor2_1 on the schematic, kick MIM 2.4 x 2.4 um | 0.756 / 0.672 | 3.077 ns, worst of 4 samples (2.974 ns before); cut-off timing 0.860 at fast (0.871 before) |
| 4 | as 3 with a kick MIM of 2.1 x 2.1 um | 0.748 / 0.662 | 3.373 ns, worst of 4 samples |

Attempts 1 to 3 do not meet the row, and attempt 4, which does, slows the decision at slow by 13 %, more than the
tenth that a listed miss may lose. The kick sets the latch's drive after the cut at slow, so the energy it costs is
the decision time it buys. The cells keep their sizes and the row stays open.

## Sampling switch and DAC

**Slower switch gate edges broke the hold.** Gate-drive inverters at L = 0.6 um cut the channel charge from 59.7 to
42 fF at fast, but at slow the switch was still partly on when the input moved 1 ns after the hold edge, and the
top plate fell from 1.2 to 0.21 V. We went back to L = 0.15 um.

**Comparator load showed up as droop, explained.** With comparator_core held in reset as the switch load, the top
plate drifted 6 mV at slow, but only once the top plates had left the rails after a partial hold, and the comparator
was taken off the switch bench. We rebuilt that first-cut bench at slow (the plain lvt transmission gate, its gate
inverters at L = 0.6 um, the first-cut comparator_core held in reset on both plates) and read each plate from 13 to
88 ns, 2 ns after the inputs swap ends. The high plate collapsed to 0.14 V through the switch that was still on, and
then rose 4.02 mV without the comparator and 3.98 mV with it, nearly all of it in the first 7 ns. With the inverters
back at L = 0.15 um both plates moved less than 0.1 uV, with or without the comparator. The drift was the tail of the
switch turning off late, and the comparator only happened to be on the bench.

The switch bench now loads both plates with the full comparator, clocked as in the converter (CLKC from CMP_EN and
CLK through the kit's and2b, evaluating in cycles 3 to 10 of every conversion). At slow the droop over the
75 ns window reads 0.023 mV on the high plate and 0.032 mV on the low one (0.0025 and 0.0035 LSB). We checked the
other suspects on the same bench, run to the end of the second step conversion:

| Load on the plates | First hold (step plate, other plate) | Drift (mV) | Second hold | Drift (mV) |
|---|---|---|---|---|
| arrays only | 1.2 V, 0 V | 0.000 | 0 V, 0.05 V | 0.000 |
| comparator held in reset | 1.2 V, 0 V | -0.020 | 0 V, 0.05 V | -0.002 |
| comparator clocked | 1.2 V, 0 V | 0.023 | 0 V, 0.05 V | 0.032 |
| comparator held in reset | 0.6 V, 0.6 V | -0.004 | 0 V, 0.05 V | -0.022 |
| comparator clocked | 0.6 V, 0.6 V | -0.026 | 0 V, 0.05 V | 0.023 |

The evaluation kick (a few mV at each evaluation) returns when the comparator resets, so it leaves no charge behind.
The kit's device models have gate current turned off (igcmod = 0, igbmod = 0), so gate leakage cannot appear in
simulation at all. Junction and channel leakage of the open switch is what the arrays-only row holds.

**Plain gate could not track a near-Nyquist tone.** The 16/6 um lvt transmission gate measured 117 ohm at 0 V,
1906 ohm near 0.85 V and 506 ohm at 1.2 V at slow, which limits a 4.84 MHz tone to about 33 dB. Widening it turned
its channel charge into gain error. The NMOS now has a bootstrapped gate and the PMOS is at minimum size, and the
switch bench reads 76 to 92 ohm over 0 to 1.2 V at tt, slow and fast, and 91 to 111 ohm at fast with 1.62 V.

**The kit's p-well diode stalled the transient.** With sky130_fd_pr__model__parasitic__diode_pw2dn on the isolated
p-well of the gate cascode, the switch bench stopped at the first track start with a time step too small (tt). A
capacitor of the junction's value stood in for it, and the boosted node's n-well had no junction at all. We
diagnosed the stall on one diode alone: 20 um2 of pw2dn behind 1 kohm, driven from 1.62 to 1.1 V, stops ngspice at
39 as at slow, and so do the kit's ps2dn and pd2nw. Each model in the kit's model set sets its series resistance to
900e-12, a value per unit area, which ngspice applies as 0.9 nohm, so the junction sits behind an internal node
with a conductance near 1e9 S. The same diode with its series resistance at 45 ohm (the per-area value over 20 um2)
runs through, and so does the unchanged model with no series resistance. The model cannot be changed here, so the
cascode's p-well keeps a capacitor of the junction's 11 fF (an AC run of pw2dn at 1.62 V of reverse bias at slow),
listed as open. The boosted node's n-well now has the kit's ps2dn diode (12 um2, 14 um), which does run, because
the model set has no n-well to substrate diode. With it, the switch bench at slow gives a spread of 18.2 ohm, a
stress of 1.031 at track start and 1.048 at the hold edge, where 1.082 was read before.

**Gate cascode held more than VDD at the hold edge.** At the hold edge the pull-down grounds the cascode's source
while the switch gate is still at VIN + VDD, and when the gate instead falls late, it stands more than VDD above the
bottom plate that is already grounded. Each attempt was run in the switch bench on the schematic, and the figure is
the largest pair over VDD at the hold edge.

| Attempt | Change | Result |
|---|---|---|
| 1 | cascode nfet_01v8 2 um, pull-down 2 um, bottom-plate pull-down 1 um | 1.14 at tt (cascode drain to source, 2.06 V) |
| 2 | cascode nfet_01v8_lvt 4 um working as a follower over a 1 um pull-down, bottom-plate pull-down 3 um | 1.11 at slow, 1.01 at fast, 1.02 at fast and 1.62 V |
| 3 | as 2 with the pull-down to the bottom plate instead of ground, XTOP 4 um | 1.08 at slow, the gate now lagging the bottom plate (XTOPGATEFOLLOW) |
| 4 | as 3 with a 1 um bottom-plate pull-down | 1.09 at slow, and 1.09 at track start from a deeper bottom-plate dip |
| 5 | as 2 with a 12 um cascode over a 0.5 um pull-down | 1.10 at tt, 1.08 at slow and fast (XTOPGATEFOLLOW) |
| 6 | as 2 with an 8 um cascode over a 0.6 um pull-down | 1.036 at tt, 1.082 at slow (cascode), 1.027 at fast, 1.034 at fast and 1.62 V |

The cell keeps attempt 6, and the row switch_hold_stress stays open.

**Rail excursions at track start.** After a full-scale step the largest pair at track start is 1.026 to 1.032 of VDD
at every corner, and none of it comes from the lifted gate, which stays under VDD until edge 1. When the capacitor
is joined to the gate, the bottom plate is kicked about 50 mV below ground, which the 1 um lvt PMOS from the input
to the bottom plate sees against its n-well at VDD (tt and fast). At slow the inverted SAMPLE overshoots VDD by
about 50 mV when SAMPLE rises, which the switch PMOS sees against the held top plate. A slower turn-on of XTOP
(XTOPGATEDOWN 0.42/0.3 um) and a 3 um bottom-plate pull-down took the kick at fast from 69 to 49 mV. The row
switch_stress stays open.

**Gate to body counted near threshold.** With a channel taken to exist only beyond half of VDD of gate drive, the
switch NMOS passing 1.2 V read VIN + 0.9 V gate to body at cut-off, which no gate drive can avoid. The bench now
takes a channel as present from 0.3 V of gate drive (channel_vt), the onset of weak inversion of the lvt devices
at slow.

## Logic interface

**CLK to the MSB driver over 1.17 ns, not fixed yet.** With the first routed sar_logic the conversion bench read
2.368 ns at slow from CLK to the MSB driver input. The flow gave 1.828 ns from CLK to DACP[6] at ss, -40 C and 1.6 V,
of which the clock tree (a clkbuf_1 driving cell at the port, then two levels of clkbuf_8) took 0.93 ns and the
dfrtp_1 clock to Q 0.90 ns. Each attempt below ran `flow/run.sh`, `make logic-timing` and `signoff sim
signoff/wimsar.toml conversion --corner slow` on the extracted comparator, and every conversion stayed at 0 LSB.
Slacks are the flow's worst setup at slow and worst hold at fast.

| Attempt | Change | Logic delay at slow (ns) | dac_delay at slow (ns) | Setup / hold slack (ns) | Route violations |
|---|---|---|---|---|---|
| 1 | CLK timed from the logic's pin with the clkbuf_1 slew (0.32 ns) instead of a driving cell, and the pin (12 fF) as load on the converter's clkbuf_1 | 1.602 | 2.392 | 2.4654 / 0.1136 | 0 |
| 2 | as 1, one clkbuf_16 at the CLK pin for all 33 registers, placed before CTS, pin load 7.5 fF | 1.434 | 2.125 | 2.4319 / 0.1245 | 0 |
| 3 | as 2, DACP, DACN and CMP_EN budgeted 1.3 ns instead of the half cycle, then their registers replaced by dfrtp_2 after floorplan | 1.496 | 2.188 | -0.2964 / 0.1237 | 0 |
| 4 | as 2, the logic's clkbuf_16 takes CLK straight from the converter's pin, and the converter's clkbuf_1 drives only the clock gate | 1.434 | 1.894 | 2.4319 / 0.1245 | 0 |

The clock buffer was not in fact counted twice. The flow's driving cell saw the routed pin (7.8 fF of wire to the first
clkbuf_8 and its input), while the bench's clkbuf_1 drove only the and2b_1 of the comparator clock. In a test deck at
slow the clkbuf_1 took 81 ps with the and2b_1 alone and 296 ps with 12 fF more. Attempt 1 counts that delay once, in
the bench, and we kept it although the row rose by 24 ps.

TritonCTS put at most 15 registers on a leaf under a root buffer, with clkbuf_8 or clkbuf_16 alike (clock network
0.70 and 0.68 ns), and neither `-wire_unit` nor `set_max_fanout` changed that. It leaves a net that already has a
clock buffer alone, and flow/clock_root.tcl uses that to insert the clkbuf_16 before CTS. Placed at the sinks' centroid the root gave
1.436 ns, and at the pin 1.434 ns with 0.5 fF of pin wire instead of about 8 fF. Attempt 2 is kept.

In attempt 3 the budget alone gave a setup slack of -0.234 ns and the repair made no move, because at the 13 fF a
DAC register drives (the port and two gates inside the block) the larger flops are slower. Swapped in the routed
netlist of attempt 1, DACP[6] took 61 ps longer as dfrtp_2 and 250 ps longer as dfrtp_4, and dfrtp_4 in a full flow
on attempt 2 gave 1.694 ns. A dfxtp_1 without reset is only 13 ps faster than a dfrtp_1 in the Liberty at slow,
which does not justify a change to the reset.

Attempt 2 also put the analog power over its limit, at 150.42 uW against 150 at tt, because the converter's
clkbuf_1 now charged the 7.5 fF of the logic's clock pin at every cycle (about 3 uW). A clkbuf_1 driving a clkbuf_16
is a taper the wrong way round, so attempt 4 takes the logic's clock from the pin, as a hard block's clock root
normally is, and leaves the clkbuf_1 to the comparator's clock gate. The analog power fell to 147.55 uW and the row
to 1.894 ns, with every conversion at slow still exact. CLK now presents about 10 fF to its driver.

After attempt 4 the converter's own part (the bridges and the buf_8) takes about 0.46 ns, so the logic would have
to answer within about 0.7 ns of its pin at slow. The dfrtp_1 clock to Q alone is 0.95 ns there. No flow setting
can meet the row, which needs a change to the DAC path itself.

**DEC reached the logic after its setup time at slow, not fixed yet.** DEC's input delay was half a period, the
3 ns decision limit and 0.25 ns for the set-reset latch, counted from the CLK pin. The decision limit is timed from
CLKC, which the clock gate raised 0.48 ns after the CLK fall at slow, and already holds the latch. Counted from the
pin through the gate, the routed logic had -0.127 ns of setup slack at slow. The conversion bench takes DEC through
d_cosim, which has no setup time, so the codes did not show it. The bench now reads each evaluation's last DEC
crossing against the CLK edge that takes it, less the routed logic's setup time on DEC from the flow's own report
(row dec_setup_margin). On the circuits of commit 7e44512 it read -1.035 ns at slow: DEC settled 0.222 ns after the
edge in decision 6 of the level a quarter LSB below code 60, and the logic needed it 0.813 ns before. Each attempt
ran a copy of the conversion deck at slow that also saved the latch inputs (nominal, extracted comparator):

| Attempt | Change | Setup time on DEC | CLK fall to CLKC | Latest DEC before its edge | Margin |
|---|---|---|---|---|---|
| before | | 0.813 ns | 0.479 ns | -0.222 ns | -1.035 ns |
| 1 | each register gets DEC through one o21ai whose other terms synthesis keeps as nets, and repair aims at 0.4 ns of setup slack | 0.564 ns | 0.479 ns | -0.247 ns | -0.811 ns |
| 2 | as 1, the clock gate a nor2b_2 | 0.564 ns | 0.304 ns | 0.054 ns | -0.510 ns |
| 3 | as 2, the comparator's clock buffer a buf_4 | 0.564 ns | 0.313 ns | 0.115 ns | -0.449 ns |
| 4 | as 2, the latch inputs through nor2_1 gates into a NOR set-reset latch | 0.564 ns | 0.305 ns | 0.210 ns | -0.354 ns |
| 5 | as 1, STOP's drop to the kick capacitors drawn a second time beside the DN link | 0.564 ns | 0.479 ns | 0.367 ns | -0.197 ns |
| 6 | as 5, the clock gate a nor2b_2 | 0.564 ns | 0.305 ns | 0.630 ns | 0.066 ns |
| 7 | as 1, STOP's one drop moved outside the VSS shield, the clock gate a nor2b_2 | 0.564 ns | 0.305 ns | 0.381 ns | -0.183 ns |

Attempt 1 is kept. Attempt 2 brought DEC 0.28 ns earlier but moved two of the ten levels at slow across their trips,
so that the model's code differed from the transistors' at two levels instead of one (code_mismatches, met at slow),
and cost 0.9 uW at tt, so the gate stays a nor2b_1. Attempt 3 puts a larger buffer in both comparator variants for
0.06 ns, which raises the energy ratio, and attempt 4 slowed the decision bench at slow from 3.034 to 3.216 ns (the
energy ratio entry in the comparator section), so neither is kept. In the runs that saved the latch inputs the latest
DEC belongs to a decision whose residue lies at the comparator's trip: decision 6 of code 60's level, decision 8 of
code 6's and decision 3 of code 96's, each a quarter LSB below its transition, which the transistors read a code high
or flip between runs. The extracted comparator's offset of about -2.6 mV with mismatch off puts those residues there,
and it comes from STOP's wire beside the DP link (Layout, systematic offset).

Attempts 5 to 7 take that wire away from DP, each with `conversion --corner slow` and a copy of the deck that saves
the latch inputs. In attempt 5 the decisions of the levels below codes 60, 7 and 96 meet the setup time with 0.3 ns or
more, code_mismatches at slow reads 0, and the latest DEC is decision 7 of the level a quarter LSB below code 222,
3.27 ns after CLKC, but the second STOP drop costs 1.5 uW at tt, and the analog power reads 150.33 uW against 150
(`power --corner tt`). Attempt 6 meets the row by 0.066 ns, but with the nor2b_2 the analog power reads 151.27 uW.
Attempt 7 keeps STOP's one drop outside the VSS shield, which costs no power (149.91 uW with the nor2b_2), and gives a
setup slack of 0.293 ns at slow on the true constraint. Its latest DEC is again decision 7 of code 222's level, 3.43
ns after CLKC against 3.18 ns in attempt 6, so the row rests on where the trip falls for that one residue of a quarter
LSB. The DAC state moves the trip through the comparator's kick (the kick bench gives the model 3.0 mV at slow and Vcm
0.3 V), and near its trip the latch regenerates from almost nothing.

Attempt 7 is not kept either, because the model then no longer follows the transistors at tt. There the transistors
read all ten levels right, and the model reads the levels below codes 7 and 60 a code high and the level above code
249 a code low, so that code_mismatches, met at tt with 1, reads 3 (2 at fast, 0 at slow). The same model run on that
corner's parameters with its kick term scaled by 0.5 or 0.75 reads all ten right, and with no kick three wrong, so the
model's kick, measured at one DAC state and taken as linear in the grounded share, overstates the trip shift at those
states. On attempt 7 the other rows read: offset sigma at Vcm 0.005 V 5.98 mV at fast (met, 6.02 before), energy ratio
0.755 and 0.674 at tt and Vcm 0.6 and 0.15 V, decision time 3.045 ns at slow (30 samples, 6 of 60 values over 3 ns),
cut-off timing 0.868 at fast and Vcm 0.6 V, and the switch rows unchanged. The row stays open at slow with -0.811 ns
until the model's kick follows the DAC state; tt and fast keep more than 1.4 ns.

## Layout

**Clock coupled onto one latch output.** In the first comparator_core layout the CLK wire ran beside OUTN in the gate
channel and TAILG beside OUTP, so OUTN saw 1.24 fF from CLK against 0.26 fF on OUTP. The extracted core alone (core
bench, tail held open) then decided +10 mV the wrong way at slow and Vcm 0.15 V, while the schematic decided both
signs in 1.1 ns. OUTP and OUTN now run side by side between two VSS shields, and the clock, STOP and tail-gate wires
reach as far right of the quad as left, so each coupling on O1P and O1N, OUTP and OUTN matches within 0.03 fF
(`signoff run signoff/comparator_core.toml --only pex`). The same core then decided both signs in 1.3 to 1.4 ns.

**Systematic offset from STOP's wire beside DP, not fixed yet.** With mismatch off the extracted comparator reads -2.6
mV at tt and Vcm 0.6 V and -5.6 and -6.8 mV at fast and Vcm 0.6 and 0.15 V on floating plates, where its schematic
reads the search's step (figures of the design review, DR30; this entry's own runs follow). STOP's drop to the kick
capacitors runs in metal2 at x = 9 um, 1 um from the DP link, so the extraction puts 0.81 fF from STOP on DP and 0.15
fF on DN, and STOP's edge at the cut couples five times as much charge onto DP as onto DN. In the converter this
offset puts some of the ten conversion levels, each a quarter LSB from a transition, at the comparator's trip (Logic
interface). Moved to x = 11 um, outside the VSS shield at x = 10 um, the drop leaves 0.15 fF on DN and 0.17 fF on DP
(`signoff run signoff/comparator_core.toml --only drc,lvs,pex`, DRC and LVS clean, same area), and with mismatch off
(`signoff sim signoff/wimsar.toml offset --corner C --samples 0 --at vcm=V`) the offset reads -0.28 and -0.45 mV at tt
and Vcm 0.6 and 0.15 V, -0.16 mV at slow and 0.6 V, and -0.69 and -0.89 mV at fast and 0.6 and 0.15 V. At fast the
mean of 30 samples is then -1.02 and -1.34 mV at 0.6 and 0.15 V, with sigmas of 5.06 and 5.77 mV. A second drop at x =
-9 um, beside the DN link, to mirror the first gave -0.015 mV at tt and Vcm 0.6 V and -0.16 and -0.28 mV at fast and
0.6 and 0.15 V, but put 3.3 fF more on STOP, and the analog power at tt rose from 148.84 to 150.33 uW, over its 150 uW
limit. The mirrored drop is not landed for its power, and the shielded one because with the offset gone the model
misreads levels at tt that the transistors read right, so that code_mismatches, met there, misses (Logic interface,
attempt 7).

**Quad tracks unequal to the tail.** With the drain tracks of the quad ordered DN, DP, TAIL, DP, DN, both DP tracks
lay next to TAIL, and DP had 8.67 fF to TAIL against 5.91 fF for DN. The order is now DP, DN, TAIL, DP, DN, with
the gate tracks swapped between the rows for the same reason, which gives 8.32 and 8.28 fF.

**The pair's well on TAIL.** With the input pair's body on TAIL its n-well put 52 fF on TAIL, of 83 fF of wiring and
well capacitance there, and the extracted core drew 1269 fJ a decision at tt and Vcm 0.15 V against 890 fJ on the
schematic (energy bench). The pair's body is now VDD, its dummies sit on VDD, and TAIL carries 27 fF.

**Timer slower once drawn.** The ramp node N2 extracted at 5.8 fF of wiring against the 3 fF estimate, and with the
1 x 1 um MIM ramp capacitor the cut came at an O1 common mode of 0.87 V at tt and the energy ratio rose to 0.898 and
0.878 (`signoff sim signoff/wimsar.toml energy --corner tt`). The kit's capacitor generator also stops at 2 um, so
the 1 um capacitor had to be drawn by hand. The capacitor is gone, and N2's own wiring now sets the ramp: cut timing
1.50 to 3.33 at tt, slow and fast for every common mode, and O1 at STOP 0.61 to 0.78 V. The energy ratio came down only
to 0.843 and 0.834, which the comparator energy entry above takes up.

**Negative setup slack once DEC carried the decision time.** With DEC's input delay at half a period, the 3 ns
decision limit and 0.25 ns for the comparator's set-reset latch, the routed logic read -0.120 ns at slow. DEC passed
its input buffer, an inverter, a nand2_4 and an o41ai_2 that decoded the group from the cycle count. Decoding the
group and the array's return a cycle ahead left -0.022 ns, now through a mux2_4 of 0.64 ns into DATA[0]. With the
mux2 cells on the flow's dont-use list the enable becomes NAND logic, and setup slack at slow is 0.103 ns. The
slowest clock to output grew from 1.434 to 1.504 ns, so cells/logic_timing.spice was written again.

**Clock gate drew 8.6 uW with the comparator idle.** On codes whose low bits differ the power bench read 153.8 uW at
tt, over the 150 uW limit. Probing each top-level cell's supply pin showed 5.8 uW in the and2b_1 that made CLKC and
2.8 uW in the clkbuf_1 in front of it, because the and2b_1 inverts its CLK input inside and so toggles at 120 MHz
whatever CMP_EN does. One nor2b_1 now takes CLK straight from the pin and inverts only CMP_EN, and the bench reads
148.8 uW.

## Benches

**A meas found nothing.** The dac_settle bench took its threshold from v(vdd), which was not saved. Every node a
meas reads must be in .save.

**Parameters in .control.** Braces are not evaluated in .control, `>` inside let is a redirect, and vectors vanish
after the next analysis. The decks pass parameters in through .csparam, compare with gt and lt, and carry values in
set variables across analyses.

**Repeat counts read when the control block is parsed.** In the sequence bench's first cut `repeat $&count` over a
count made during the run repeated once, with an error about a missing vector, so each decision's time table
kept one trial. Loops over run-time counts are while loops, and a vector that must outlive the next analysis is
made in the const plot.

**.save empties .noise.** The noise bench runs `delete all` before its .noise analysis.

**Two signoff sim runs at once collided.** They share one output folder per bench, so parallel runs need their own
--out.

**Noise read low.** The .noise sweep ran at 20 points a decade from 1 kHz, and ngspice ends such a sweep at the last
grid point at or below its stop frequency, so the integral stopped short of 1/(2 T_int) and noise_mv_rms read 2.6 %
low at tt and up to 5.6 % low elsewhere. The sweep now starts six decades below the stop frequency, so its last
point is the stop frequency itself. The case noise_window holds it.

**Figures printed from broken inputs.** With a flat supply current the energy bench printed a ratio of 0.06, with no
second decision the decision bench still printed the pair overdrive, and with no cut-off the noise bench printed an
overdrive from a hold level it never applied. Each measurement now counts its failed steps and prints its figures
only when none failed. The cases in tests/cases hold each of these.

**Held-open O1 peak taken from the latch.** The largest O1 difference of comparator_open came from its latch kicking
back onto O1 while it resolved (7 mV for a 1 mV input at tt and Vcm 0.6, against a preamplifier peak near 2.5 mV),
which no cut could reach. The cutoff bench now reads each variant's O1 difference only before that variant's latch
outputs fall below 0.9 VDD. The cases cutoff_known and cutoff_latch_first hold it.

**Unit weights read heavy on the large groups.** The units bench stepped each bottom-plate group in 100 ps at a
20 ps time step, and the integral of the top-plate current read group 6 as 64.32 units and group 5 as 32.09 at tt,
nominal, while groups 4 to 0 were exactly binary. On the model's ramp that alone gave a DNL of 0.31 LSB at tt. The
same deck with a 2 ps step, or with a 300 ps or 1 ns edge, reads 64.00 and 32.00. The top plates are held by the
bench, so the edge is now 1 ns.


**Offset search pulled toward the latch's earlier level.** The floating-plate offset search first read DEC at the end
of each evaluation. Close to the trip point a decision can take the whole evaluation phase, and one still under way
left DEC at the level it held before, so the search placed the trip point on that side. With no mismatch at slow the
decision bench then read 3.11 ns rising and 2.75 ns falling, 1 mV either side of that trip point. The search now reads
the sign of the comparator's latch outputs (OUTP against OUTN) 0.2 ns before the clock falls, and counts a trial in
which neither output has left reset as failed. The same run then reads 2.84 and 2.91 ns.

**model_agreement past its time-out.** In the clean-clone CI run on commit 6ff68fa, on a machine about three times
slower a core than the one that had timed the benches, model_agreement took 28 minutes at slow (block runs 14, the
ten transistor conversions 14) and had not finished at tt and fast when its 30 minutes ran out, so the spec step
ended in an error. The transistor conversions need no block figure, so they were run beside the block runs, and a
signoff sim at slow took 12 minutes. Since then the two benches are one (conversion), which runs its block runs, the
transistor deck and the model one after another, one ngspice process at a time. For a while the configuration also
set patience = 2, which doubles every time-out, because in the same run track took up to 20 minutes of its 30 and a
model_sndr sample up to 17.6 of its 20. Once the block runs simulated only what the model reads and track and
switch ran on held arrays, the longest run (conversion at slow) took about 9 minutes in a clean-clone run, and the
doubling went, so that a hung deck is caught in half the time.

## Model

**Model codes one LSB above the transistors at the top of the range, two at fast.** model_agreement at fast gave
251 where the transistors gave 249, with the offsets from a search that starts every trial from reset (-5.0 mV at
Vcm 0.6 and -6.8 mV at 0.005). The transistor run at fast, read at each evaluation edge, showed the top plates
kicked up by 15 to 22 mV at the start of each evaluation, unequally on the two sides, and the seventh decision of
code 249 called N higher at +3.6 mV. The comparator always decides one cycle after its previous decision in a
conversion, while the offset search never did. The model now takes its offset from a search whose every trial
follows a high or a low first decision (benches/offset_history.sp), and picks the table by the latch's previous
DEC. At fast that search gives -4.2 and -4.0 mV at 0.6 V, and the ten levels then agree within 1 LSB (1 LSB at
every level, against 2 at code 249 before). The memory between the two tables is only 0.2 mV in that bench,
because its 100 ohm sources restore the kick within about 0.4 ns, which the floating arrays of the converter do not.

**Gain error from the top-plate parasitic is not what separates model and transistors.** Lowering the model's
parasitic from the cdac bench's 45.4 fF to 20 fF made the fast codes match, but the transistor run's own steps
(595.5 mV for the MSB group, 297.8 mV for the next) put the parasitic near 50 fF, as the cdac bench does. The model
keeps the cdac bench's figure.

**Decision table voided at slow.** At slow a 0.1 mV falling decision was not done when the comparator reset, and
the table refused the whole run, so model_sndr gave no figure at slow. A decision still open at the reset now
enters the table as one clock period, which the model reads as a miss and keeps the previous DEC, as the latch
does.

**Decision table near ground too pessimistic.** At slow a rising 1 mV decision near ground that follows a 50 mV
opposite decision misses the low phase (4.18 ns at Vcm 0.15 V against 2.53 ns at 0.6 V, nominal), and the table
taken at Vcm 0.005 V misses every overdrive up to 1 mV. With the slower of the 0.6 V and 0.005 V tables the model
gave 45.5 dB on the 64 conversions of the transistor tone record at slow, where the transistors gave 49.0 dB, and
45.6 dB on the 1024-conversion tone. In a conversion the decision before a small residue is itself a small one, so
the strong opposite decision of the bench does not occur there. The model takes the table at 0.6 V, where the
decision time row is judged (48.0 dB on the same 64 conversions, 48.1 dB on 1024). The weakness stays in the
datasheet.

**Comparator figures from a sequence that no conversion has.** The offset history and decision table benches put a
50 mV decision at the same common mode before the searched one, on inputs driven through 100 ohm, and the model
took its table at 0.6 V on the argument that a small residue follows a small one. In a monotonic SAR it is the
other way round: a residue near zero at decision k follows one whole step at decision k-1, at the common mode
before that step. The sequence bench now searches each decision's trip on floating plates after decision k-1's own
step and common mode, and the model looks offset and time up by decision and the latch's DEC. Decision 2 moves
most, to -3.9 and -1.8 mV after a high and a low decision at tt and to -11.8 and +8.1 mV at slow, while decisions
3 to 8 stay within 2 mV of decision 1. model_sndr, nominal, gave 48.24 dB at tt and 47.99 dB at slow.

**Model bench stopped on an empty seed.** signoff sets SIGNOFF_SEED to an empty string for a row without mismatch
samples, so model_agreement wrote `seed` with no number and the model refused the file. An empty seed now means
seed 1.

**Model codes off the transistors at levels a quarter LSB from a transition.** With the ten conversion levels a
quarter LSB either side of transitions resolved at decisions 2 to 8, the model (noise off, parameters from the
block runs of the same corner) gave a code other than the transistors' at 5 levels at tt, 4 at fast and none at
slow, never by more than one code. The transistors read four of the five levels below their transition one code
high at tt and all five at fast, and every level above its transition right, which a trip point between -0.25 and
-0.75 LSB and almost no gain error explain. The model takes its gain error from the cdac bench's top-plate parasitic (47.1 fF at tt, 45.4 at fast
against units of 30.4 and 25.8), which moves codes 7 and 249 outward by about half an LSB. With the parasitic set
to one unit and every other parameter kept, the model meets the transistors at 9 of the 10 levels at tt (code 192
stays one high) and at all ten at fast. That puts the difference in how the transistors' top plates see the
parasitic, switch channel charge included, which the model does not yet carry. The code_mismatches row stands on
signoff/pending until the block runs give the model that gain.

**The comparator's kick follows the DAC state.** A copy of the conversion deck that saved both top plates and the
driver inputs showed where the two part. At tt the sampled difference is within 0.3 mV of the input, and each
group's own step puts the parasitic at 49.5 to 51.7 fF against the parasitic bench's 47.4, while the plate that
does not switch follows the other's step by about 0.05 % (0.33 mV on the 597 mV MSB step of code 191). So the
model's steps were too large, and the plates alone would push the transistor codes outward even more than the
model's. What moves them inward is the kick at the start of each evaluation, which raised the two plates by 7 and
10 mV at the second decision of code 191 with the plates 0.8 mV apart, and called N higher at +0.76 mV, where the
sequence bench trips at about -1.7 mV. Grounded bottom plates sit on the drivers' pull-downs and the others on the
weaker lvt pull-ups from VREF, so the side with more units at VREF is kicked more. The floating fixture of the
sequence bench drives its bottom plates through equal resistors and never sees this. With the converter's
drivers behind the same fixture, decision 2 after a high decision trips at +1.2 to +3.2 mV instead.

The kick bench (benches/kick.sp, on the new driven-array fixture) searches the trip with groups 6 and 5 grounded on
P and then on N, and gives a kick per whole array of 8.1 and 10.7 mV at Vcm 0.3 and 0.0047 V at tt, 3.1 and 4.6 at
slow and 13.0 and 14.5 at fast. It saturates: 32 units moved the trip half as far as 96 at 9 mV of common mode.
The model adds the kick times the difference of the grounded shares of the two arrays. The parasitic bench now
loads the plates with the whole comparator level, whose cut-off timer adds 2.3 fF at tt, and prints the other
plate's share of the step (coupling_ff, 2.0 to 2.1 fF at every corner), which the model adds to the parasitic. The cdac bench
reads the same measurement and still loads the plates with comparator_core alone, so its parasitic_ff row sits
about 2.5 fF low. It is left as it is here.

| Corner | code_mismatches before | after | code_difference_lsb | kick at 0.3 / 0.0047 V | parasitic + coupling |
|---|---|---|---|---|---|
| tt | 5 | 1 (code 221 for 222) | 1 | 8.1 / 10.7 mV | 51.7 fF |
| slow | 3 | 1 (code 96 for 95) | 1 | 3.1 / 4.6 mV | 54.5 fF |
| fast | 4 | 3 (35, 89 and 221 for 34, 88 and 222) | 1 | 13.0 / 14.5 mV | 50.0 fF |

The kick bench takes 52 to 78 s a common mode, so the block runs went from about 130 s to 230 to 290 s of one
core. At fast the two trips sit 9.3 mV above and 12.5 mV below the sequence bench's offset rather than evenly, so
the drivers also shift the trip at no imbalance, which a fixture with equal resistors cannot show. model_sndr,
nominal at tt, gave 48.61 dB with these parameters. The code_mismatches row stays on signoff/pending for fast.
