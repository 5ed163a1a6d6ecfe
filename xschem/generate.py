#!/usr/bin/env python3
"""Types out the comparator schematics; run from anywhere, writes beside itself."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schematic import Sch, make_sym

D = str(Path(__file__).resolve().parent) + "/"

# ---------------- comparator_core
core_ports = [("CLK", "in", "L"), ("STOP", "in", "L"), ("INP", "in", "L"), ("INN", "in", "L"),
              ("OUTP", "out", "R"), ("OUTN", "out", "R"), ("VDD", "inout", "R"), ("VSS", "inout", "R")]
core_pos = make_sym(D + "comparator_core.sym", "comparator_core", core_ports)
s = Sch()
for i, (p, d, _) in enumerate(core_ports):
    s.port({"in": "ipin", "out": "opin", "inout": "iopin"}[d], -400, 20 * i, p)

# clock and tail gate
s.mos("MCKP", "pfet_01v8", 0, 0, "CLKB", "CLK", "VDD", "VDD", 1, 0.15, note="drives only the O1 reset gates")
s.mos("MCKN", "nfet_01v8", 0, 120, "CLKB", "CLK", "VSS", "VSS", 0.5, 0.15)
s.mos("MSTP", "pfet_01v8", 200, 0, "STOPB", "STOP", "VDD", "VDD", 2, 0.15)
s.mos("MSTN", "nfet_01v8", 200, 120, "STOPB", "STOP", "VSS", "VSS", 1, 0.15)
s.mos("MGP1", "pfet_01v8", 400, 0, "TAILG", "CLK", "VDD", "VDD", 1, 0.15)
s.mos("MGP2", "pfet_01v8", 600, 0, "TAILG", "STOPB", "VDD", "VDD", 1, 0.15, note="cuts the tail within 50 ps of STOP")
s.mos("MGN1", "nfet_01v8", 400, 120, "TAILG", "CLK", "GN", "VSS", 1, 0.15, note="turns the tail on fast at the clock edge")
s.mos("MGN2", "nfet_01v8", 400, 240, "GN", "STOPB", "VSS", "VSS", 1, 0.15)

# preamplifier
s.mos("MTAIL", "pfet_01v8_lvt", 1000, -100, "TAIL", "TAILG", "VDD", "VDD", 6, 0.35, nf=2,
      note="lvt so the tail drop stays small at slow 1.62 V")
s.mos("MINP", "pfet_01v8_lvt", 900, 60, "DN", "INP", "TAIL", "TAIL", 20, 0.75, nf=4,
      note="15 um2 for 4.5 mV offset sigma, well on TAIL against body effect")
s.mos("MINN", "pfet_01v8_lvt", 1200, 60, "DP", "INN", "TAIL", "TAIL", 20, 0.75, nf=4)
s.mos("MRSP", "nfet_01v8", 900, 220, "O1N", "CLKB", "VSS", "VSS", 1, 0.15, note="O1 reset, clears 1 V in 0.5 ns")
s.mos("MRSN", "nfet_01v8", 1200, 220, "O1P", "CLKB", "VSS", "VSS", 1, 0.15)
s.mim("CO1N", 900, 380, "O1N", "VSS", 6, 6, note="76 fF sets the integration slope")
s.mim("CO1P", 1200, 380, "O1P", "VSS", 6, 6, note="matches CO1N")

# O1 isolation at cut-off
s.mos("MISNN", "nfet_01v8", 700, 500, "DN", "STOPB", "O1N", "VSS", 2, 0.15,
      note="opens at STOP so the pair cannot join O1P to O1N through the tail")
s.mos("MISNP", "pfet_01v8_lvt", 700, 620, "DN", "STOP", "O1N", "VDD", 2, 0.35, note="lvt passes O1 above the NMOS range at slow")
s.mos("MISPN", "nfet_01v8", 1000, 500, "DP", "STOPB", "O1P", "VSS", 2, 0.15)
s.mos("MISPP", "pfet_01v8_lvt", 1000, 620, "DP", "STOP", "O1P", "VDD", 2, 0.35)

# latch
s.mos("MLATP", "nfet_01v8_lvt", 1600, 260, "XN", "O1P", "VSS", "VSS", 6, 0.5, note="lvt so O1 near 0.5 V still fires the latch, 3 um2 for offset")
s.mos("MLATN", "nfet_01v8_lvt", 1900, 260, "XP", "O1N", "VSS", "VSS", 6, 0.5)
s.mos("MXN", "nfet_01v8", 1600, 140, "OUTN", "OUTP", "XN", "VSS", 2, 0.3, note="latch devices at 0.6 um2 for offset")
s.mos("MXP", "nfet_01v8", 1900, 140, "OUTP", "OUTN", "XP", "VSS", 2, 0.3)
s.mos("MYN", "pfet_01v8", 1600, 0, "OUTN", "OUTP", "VDD", "VDD", 2, 0.3)
s.mos("MYP", "pfet_01v8", 1900, 0, "OUTP", "OUTN", "VDD", "VDD", 2, 0.3)
s.mos("MZN", "pfet_01v8", 1600, -120, "OUTN", "CLK", "VDD", "VDD", 1, 0.15, note="output reset while CLK is low")
s.mos("MZP", "pfet_01v8", 1900, -120, "OUTP", "CLK", "VDD", "VDD", 1, 0.15)

# wire estimates
s.cap("CWO1P", 2200, 0, "O1P", "VSS", "2f", "wire estimate")
s.cap("CWO1N", 2300, 0, "O1N", "VSS", "2f", "wire estimate")
s.cap("CWOP", 2400, 0, "OUTP", "VSS", "1f", "wire estimate")
s.cap("CWON", 2500, 0, "OUTN", "VSS", "1f", "wire estimate")
s.write(D + "comparator_core.sch", "comparator_core: double-tail comparator with cut-off tail")

# ---------------- cutoff_timer
timer_ports = [("CLK", "in", "L"), ("INP", "in", "L"), ("INN", "in", "L"), ("STOP", "out", "R"),
               ("VDD", "inout", "R"), ("VSS", "inout", "R")]
timer_pos = make_sym(D + "cutoff_timer.sym", "cutoff_timer", timer_ports)
s = Sch()
for i, (p, d, _) in enumerate(timer_ports):
    s.port({"in": "ipin", "out": "opin", "inout": "iopin"}[d], -400, 20 * i, p)
s.mos("MI1P", "pfet_01v8", 0, 0, "N1", "CLK", "VDD", "VDD", 0.84, 0.15)
s.mos("MI1N", "nfet_01v8", 0, 120, "N1", "CLK", "VSS", "VSS", 0.42, 0.15)
s.mos("MSW", "pfet_01v8", 300, -120, "VS", "N1", "VDD", "VDD", 0.84, 0.15, note="starts the ramp at the evaluation edge")
s.mos("MSTA", "pfet_01v8_lvt", 200, 0, "N2", "INP", "VS", "VDD", 0.42, 2, note="starving pair, its current falls as Vcm rises")
s.mos("MSTB", "pfet_01v8_lvt", 400, 0, "N2", "INN", "VS", "VDD", 0.42, 2)
s.mos("MPD", "nfet_01v8", 300, 140, "N2", "N1", "VSS", "VSS", 0.42, 0.15, note="clears the ramp in reset")
s.mos("MB1P", "pfet_01v8", 600, 0, "N3", "N2", "VDD", "VDD", 0.42, 0.15)
s.mos("MB1N", "nfet_01v8", 600, 120, "N3", "N2", "VSS", "VSS", 0.42, 0.15)
s.mos("MB2P", "pfet_01v8", 800, 0, "STOP", "N3", "VDD", "VDD", 2, 0.15)
s.mos("MB2N", "nfet_01v8", 800, 120, "STOP", "N3", "VSS", "VSS", 1, 0.15)
s.cap("CWN2", 1000, 0, "N2", "VSS", "0.5f", "wire estimate")
s.write(D + "cutoff_timer.sch", "cutoff_timer: input-starved delay line")

# ---------------- comparator
top_ports = [("CLKC", "in", "L"), ("INP", "in", "L"), ("INN", "in", "L"), ("DEC", "out", "R"),
             ("VDD", "inout", "R"), ("VSS", "inout", "R")]
make_sym(D + "comparator.sym", "comparator", top_ports)
s = Sch()
for i, (p, d, _) in enumerate(top_ports):
    s.port({"in": "ipin", "out": "opin", "inout": "iopin"}[d], -400, 20 * i, p)
s.cell("XCLK", "buf_2", 0, 0, [(-40, 0, "CLKC"), (40, 0, "CLK")], None)
s.text(-40, 30, "local clock buffer")
s.inst("XCORE", "comparator_core.sym", 300, 0, [(core_pos[p][0], core_pos[p][1], n) for p, n in
       zip(["CLK", "STOP", "INP", "INN", "OUTP", "OUTN", "VDD", "VSS"],
           ["CLK", "STOP", "INP", "INN", "OUTP", "OUTN", "VDD", "VSS"])])
s.inst("XTIMER", "cutoff_timer.sym", 300, 300, [(timer_pos[p][0], timer_pos[p][1], n) for p, n in
       zip(["CLK", "INP", "INN", "STOP", "VDD", "VSS"], ["CLK", "INP", "INN", "STOP", "VDD", "VSS"])])
s.cell("XBUFN", "buf_1", 600, -100, [(-40, 0, "OUTN"), (40, 0, "SETB")], None)
s.cell("XBUFP", "buf_1", 600, 250, [(-40, 0, "OUTP"), (40, 0, "RSTB")], None)
s.text(520, -160, "equal loads on OUTP and OUTN whatever DEC holds")
s.cell("XSET", "nand2_1", 800, 0, [(-60, -20, "SETB"), (-60, 20, "DECB"), (60, 0, "DEC")], None)
s.cell("XRST", "nand2_1", 800, 150, [(-60, -20, "RSTB"), (-60, 20, "DEC"), (60, 0, "DECB")], None)
s.text(740, 200, "holds DEC through reset")
s.write(D + "comparator.sch", "comparator: core, timer, clock buffer and decision latch")
