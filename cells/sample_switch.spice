* sample_switch: top-plate sampling switch, bootstrapped lvt NMOS beside a minimum lvt PMOS

.subckt sample_switch VIN TOP SAMPLE BOOST VDD VSS

* control inverters
* small, since each drives a few um of gate
XSAMPLEINVP sample_b SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAMPLEINVN sample_b SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum, its edge has a whole cycle
XBOOSTINVP boost_b BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XBOOSTINVN boost_b BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* switch pair, TOP on the inner diffusions to keep its junctions small
* 10 um gives about 85 ohm with the lifted gate, flat within 25 ohm over the range, and its
* junction and overlap keep the top-plate parasitic within 53 fF at fast
XSWN TOP gate VIN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
+ ad=1.45 as=2.175 pd=11.16 ps=16.74
* minimum, because its channel charge follows the input
XSWP TOP sample_b VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* boot capacitor
* 11 x 11 um, about 250 fF, ten times the gate node, so the gate gets about 0.92 of VDD
XBOOT boot_top boot_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* boot charge from VDD while the gate is low
* Its n-well is on boot_top and its gate on the switch gate, so it is off with no gate stress
* while the capacitor is lifted. 1 um recharges the capacitor well within one hold.
XCHARGE VDD gate boot_top boot_top sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom plate, grounded until edge 1 and then on the input
* 3 um holds the plate near ground when the capacitor is joined to the gate at track start
XBOTTOMDOWN boot_bottom boost_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1 um each moves only the capacitor's bottom plate, so its resistance hardly matters
XBOTTOMN boot_bottom BOOST VIN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOTTOMP boot_bottom boost_b VIN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitor onto the switch gate while SAMPLE is high
* In cycle 0 the bottom plate is still grounded, so the gate gets the stored VDD and no more.
* 2 um lets the gate follow the bottom plate within a few hundred ps.
XTOP gate top_gate boot_top boot_top sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate of XTOP, VDD while open and the bottom plate while tracking
XTOPGATEUP top_gate SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/0.3 turns XTOP on slowly, which keeps the kick into the bottom plate small
XTOPGATEDOWN top_gate SAMPLE boot_bottom VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* follows the bottom plate to the top of the range, where XTOPGATEDOWN runs out of drive
XTOPGATEFOLLOW top_gate gate boot_bottom VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascoded gate pull-down
* The cascode sits in an isolated p-well tied to its source, so no junction of it sees the
* lifted gate, and its source is driven to VDD while tracking. At the hold edge the lvt cascode,
* 13 times the pull-down, acts as a follower and keeps its source near VDD less a threshold
* until the gate has come down.
XCASCODE gate VDD cascode cascode sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* 0.6 um brings the gate down in about 0.2 ns, slowly enough for the bottom plate to lead
XPULLDOWN cascode sample_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1
+ ad=0.174 as=0.174 pd=1.78 ps=1.78
XPULLUP cascode sample_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
CWIREGATE gate VSS 4f
CWIRETOP boot_top VSS 3f
CWIREBOTTOM boot_bottom VSS 6f
* junctions of the two wells that leave the supplies
* n-well of XCHARGE and XTOP on the boosted node to the substrate, 4 x 3 um
* The kit's model set has no n-well to substrate diode, so its deep n-well one stands in.
XWELLBOOT VSS boot_top sky130_fd_pr__model__parasitic__diode_ps2dn area=12 perim=14
* isolated p-well of the cascode to its deep n-well at VDD, 5 x 4 um
* The kit's pw2dn model carries a series resistance of 0.9 nohm, which stalls the transient at the first
* track start, so a capacitor of its junction value at 1.62 V of reverse bias at slow stands in.
CWELL cascode VDD 11f
.ends sample_switch
