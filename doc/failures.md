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

## Sampling switch and DAC

**Slower switch gate edges broke the hold.** Gate-drive inverters at L = 0.6 um cut the channel charge from 59.7 to
42 fF at fast, but at slow the switch was still partly on when the input moved 1 ns after the hold edge, and the
top plate fell from 1.2 to 0.21 V. We went back to L = 0.15 um.

**Comparator load showed up as droop.** With comparator_core held in reset as the switch load, the top plate drifted
6 mV at slow, but only once the top plates had left the rails after a partial hold. The switch bench now loads the
switch with the arrays alone, and the drift is not explained yet.

**Plain gate could not track a near-Nyquist tone.** The 16/6 um lvt transmission gate measured 117 ohm at 0 V,
1906 ohm near 0.85 V and 506 ohm at 1.2 V at slow, which limits a 4.84 MHz tone to about 33 dB. Widening it turned
its channel charge into gain error. The NMOS now has a bootstrapped gate and the PMOS is at minimum size, and the
switch bench reads 76 to 92 ohm over 0 to 1.2 V at tt, slow and fast, and 91 to 111 ohm at fast with 1.62 V.

**The kit's p-well diode stalled the transient.** With sky130_fd_pr__model__parasitic__diode_pw2dn on the isolated
p-well of the gate cascode, the switch bench stopped at the first track start with a time step too small (tt). A
capacitor of the junction's value stands in for it.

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
