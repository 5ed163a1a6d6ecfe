# cutoff_timer layout: the delay line left to right, NMOS below and PMOS above one gate channel
source [file join [file dirname [info script]] draw.tcl]
set output [lindex $argv end]
load cutoff_timer -force

# rows and tracks
set yvss 0.0
set ybottom {0 0.8}
set yn 2.3
set ymiddle {0 3.9 4.5 5.1 5.7 6.3 6.9}
set wpmax 2.4
set yp [expr {[lindex $ymiddle end] + 0.91 + $wpmax / 2.0}]
set ytop [list 0 [expr {$yp + $wpmax / 2.0 + 0.8}] [expr {$yp + $wpmax / 2.0 + 1.4}]]
set yvdd [expr {[lindex $ytop end] + 0.9}]

# name model x w l gate-net left-strip right-strip
set nrow {
    MI1N n 0 0.42 0.15 CLK VSS N1
    MPD n 2 0.42 0.15 N1 VSS N2
    MB1N n 8 0.84 0.2 N2 VSS N3
    MB2N n 10 0.42 0.15 N3 VSS STOP
}
set prow {
    MI1P p 0 0.42 0.15 CLK VDD N1
    MSW plvt 2 2.4 0.35 N1 VDD VS
    MSTA plvt 4 0.7 0.57 INP VS N2
    MSTB plvt 6 0.7 0.57 INN N2 VS
    MB1P p 8 0.42 0.15 N2 VDD N3
    MB2P p 10 2.4 0.15 N3 VDD STOP
}
array set bottomtrack {N1 1 N2 1 N3 1 STOP 1}
array set toptrack {N1 1 VS 1 N3 1 STOP 1 N2 2}
array set middletrack {CLK 1 N1 2 N2 3 N3 4 INP 5 INN 6}

row $nrow $yn -1 VSS $yvss $ybottom bottomtrack bottomspan gatey
row $prow $yp 1 VDD $yvdd $ytop toptrack topspan gatey

# gates: one wire where an NMOS and a PMOS share a column and a net
foreach {nname x pname net} {MI1N 0 MI1P CLK MPD 2 MSW N1 MB1N 8 MB1P N2 MB2N 10 MB2P N3} {
    vwire metal2 $x $gatey($nname) $gatey($pname)
    via1 $x [lindex $ymiddle $middletrack($net)]
    lappend middlespan($net) $x
}
foreach {name x net} {MSTA 4 INP MSTB 6 INN} {
    vwire metal2 $x $gatey($name) [lindex $ymiddle $middletrack($net)]
    via1 $x [lindex $ymiddle $middletrack($net)]
    lappend middlespan($net) $x
}

# links between the channels
links {N1 1 1 N2 3 1 N3 9 1 STOP 11 0}
foreach net {INP INN CLK} {
    lappend middlespan($net) -1
}

spanwires bottomspan $ybottom bottomtrack
spanwires topspan $ytop toptrack
spanwires middlespan $ymiddle middletrack

# rails, taps and the PMOS well
tap psub $yvss -1.5 12
tap nsub $yvdd -1.5 12
r nwell -1.9 [expr {$yp - $wpmax / 2.0 - 0.5}] 12.4 [expr {$yvdd + 0.6}]

# ports
pin VSS metal1 -1 $yvss
pin VDD metal1 -1 $yvdd
pin CLK metal1 -1 [lindex $ymiddle $middletrack(CLK)]
pin INP metal1 -1 [lindex $ymiddle $middletrack(INP)]
pin INN metal1 -1 [lindex $ymiddle $middletrack(INN)]
pin STOP metal2 11 [lindex $ymiddle 1]

select top cell
gds write $output
quit -noprompt
