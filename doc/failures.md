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

**Larger tail traded offset for speed.** A 12 um tail gave 2.2 ns decisions at slow but 9.6 mV offset sigma at Vcm
0.15, because the cut came later relative to peak gain. We kept 6 um (2.5 ns).

**Offset at the lowest common modes at slow, not fixed yet.** With the isolation gates the offset sigma at Vcm 0.075
and 0.005 V was 4.2 to 5.1 mV at tt and fast, but 15.6 and 23.0 mV at slow (10 samples). The likely cause: at slow
the timer cuts the preamplifier when the O1 common mode is 0.634 to 0.647 V, only 45 to 60 mV above the 0.589 V
threshold of the latch NMOS, so the latch's own mismatch decides. A longer cut-off delay at low common mode has not
been tried yet; the row is on the pending list.

**Cut far from the preamplifier peak at low common mode, not fixed yet.** The cutoff bench (1 mV input, schematic)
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

The landed circuit is unchanged. Attempt 2 shows that timing and the kick bring the offset close to the rows, but the
timer's delay spreads more across corners than the preamplifier peak does, because the starving pair's fixed gate
delays and its square-law current both grow at slow. The energy of the kick and of the larger timer must be paid
back elsewhere before such a change can land.

## Sampling switch and DAC

**Slower switch gate edges broke the hold.** Gate-drive inverters at L = 0.6 um cut the channel charge from 59.7 to
42 fF at fast, but at slow the switch was still partly on when the input moved 1 ns after the hold edge, and the
top plate fell from 1.2 to 0.21 V. We went back to L = 0.15 um.

**Comparator load showed up as droop.** With comparator_core held in reset as the switch load, the top plate drifted
6 mV at slow, but only once the top plates had left the rails after a partial hold. The switch bench now loads the
switch with the arrays alone, and the drift is not explained yet.

## Benches

**A meas found nothing.** The dac_settle bench took its threshold from v(vdd), which was not saved. Every node a
meas reads must be in .save.

**Parameters in .control.** Braces are not evaluated in .control, `>` inside let is a redirect, and vectors vanish
after the next analysis. The decks pass parameters in through .csparam, compare with gt and lt, and carry values in
set variables across analyses.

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

