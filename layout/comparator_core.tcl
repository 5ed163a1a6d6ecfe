# comparator_core layout: latch and drivers in two rows, input pair as a common-centroid quad above
source [file join [file dirname [info script]] draw.tcl]
set output [lindex $argv end]
load comparator_core -force


# rows and tracks
set yvss 8.0
set yn 14.2
set ybottom {0 10.2 9.6 9.0}
set ymiddle {0 18.3 18.9 19.5 20.1 20.7 21.3 21.9 22.5 23.1 23.7}
set tailmodel phvt
set tailw 2.5
set taill 0.15
set o1side 2.8
set kickside 2.7
set wpmax [expr {max($tailw, 3)}]
set yp [expr {[lindex $ymiddle end] + 0.91 + $wpmax / 2.0}]
set ytop [list 0 [expr {$yp + $wpmax / 2.0 + 0.8}] [expr {$yp + $wpmax / 2.0 + 1.4}] [expr {$yp + $wpmax / 2.0 + 2.0}]]
set yvdd [expr {[lindex $ytop end] + 0.9}]


# NMOS row: logic at the left, then the latch side of OUTP, O1N and DN, mirrored for the other side
# name model x w l gate-net left-strip right-strip
set nrow {
    MGN2 n -19 1 0.15 STOPB VSS GN
    MGN1 n -17 1 0.15 CLK TAILG GN
    MSTN n -15 2 0.15 STOP VSS STOPB
    MCKN n -13 0.5 0.15 CLK VSS CLKB
    MXP n -7 2 0.3 OUTN OUTP XP
    MLATN nlvt -5 6 0.6 O1N XP VSS
    MRSP n -3 1 0.15 CLKB VSS O1N
    MISNN n -1 2 0.15 STOPB O1N DN
    MISPN n 1 2 0.15 STOPB DP O1P
    MRSN n 3 1 0.15 CLKB O1P VSS
    MLATP nlvt 5 6 0.6 O1P VSS XN
    MXN n 7 2 0.3 OUTP XN OUTN
}
set prow {
    MGP2 p -19 3 0.15 STOPB VDD TAILG
    MGP1 p -17 1 0.15 CLK TAILG VDD
    MSTP p -15 0.5 0.15 STOP VDD STOPB
    MCKP p -13 1 0.15 CLK VDD CLKB
    MYP p -7 0.6 0.3 OUTN VDD OUTP
    MZP p -5 1 0.15 CLK OUTP VDD
    MISNP plvt -3 2 0.35 STOP DN O1N
    MISPP plvt 3 2 0.35 STOP O1P DP
    MZN p 5 1 0.15 CLK VDD OUTN
    MYN p 7 0.6 0.3 OUTP OUTN VDD
}

# channel tracks of each net, left and right halves share a track where their spans do not meet
array set bottomtrack {O1N 1 O1P 1 XP 1 XN 1 CLKB 1 STOPB 1 TAILG 1 DN 2 DP 2 GN 2 OUTP 3 OUTN 3}
array set toptrack {OUTP 1 OUTN 1 O1N 1 O1P 1 CLKB 1 STOPB 1 TAILG 1 DN 2 DP 2 TAIL 3}
array set middletrack {O1N 1 O1P 1 CLKB 2 STOPB 3 TAILG 4 VSS 5 OUTP 6 OUTN 7 CLK 9 STOP 10}

# devices: strips down to the bottom channel or the VSS rail, gates up, and the mirror above
row $nrow $yn -1 VSS $yvss $ybottom bottomtrack bottomspan gatey
row $prow $yp 1 VDD $yvdd $ytop toptrack topspan gatey

# tail as two single-finger halves either side of the centre line, drains inward
foreach side {-1 1} half {A B} {
    set x [expr {$side * 0.6}]
    device MTAIL$half $tailmodel $x $yp w $tailw l $taill nf 1
    set xdrain [strip $x $taill [expr {-$side}]]
    set xsource [strip $x $taill $side]
    via1 $xsource $yp
    vwire metal2 $xsource $yp $yvdd
    via1 $xsource $yvdd
    via1 $xdrain $yp
    vwire metal2 $xdrain $yp [lindex $ytop 3]
    via1 $xdrain [lindex $ytop 3]
    lappend topspan(TAIL) $xdrain
    sparepad $x [expr {$yp + $tailw / 2.0}] $taill 1
    set yg [expr {$yp - $tailw / 2.0 - 0.45}]
    via1 $x $yg
    vwire metal2 $x $yg [lindex $ymiddle 4]
    via1 $x [lindex $ymiddle 4]
    lappend middlespan(TAILG) $x
}
lappend topspan(TAIL) -10 10

# gates: a column shared by an NMOS and a PMOS of one net is one wire
foreach {nname x pname} {MGN2 -19 MGP2 MGN1 -17 MGP1 MSTN -15 MSTP MCKN -13 MCKP MXP -7 MYP MXN 7 MYN} {
    set net [lindex $nrow [expr {[lsearch $nrow $nname] + 5}]]
    vwire metal2 $x $gatey($nname) $gatey($pname)
    via1 $x [lindex $ymiddle $middletrack($net)]
    lappend middlespan($net) $x
}
foreach {name x} {MLATN -5 MRSP -3 MISNN -1 MISPN 1 MRSN 3 MLATP 5} {
    set net [lindex $nrow [expr {[lsearch $nrow $name] + 5}]]
    vwire metal2 $x $gatey($name) [lindex $ymiddle $middletrack($net)]
    via1 $x [lindex $ymiddle $middletrack($net)]
    lappend middlespan($net) $x
}
foreach {name x} {MZP -5 MISNP -3 MISPP 3 MZN 5} {
    set net [lindex $prow [expr {[lsearch $prow $name] + 5}]]
    vwire metal2 $x $gatey($name) [lindex $ymiddle $middletrack($net)]
    via1 $x [lindex $ymiddle $middletrack($net)]
    lappend middlespan($net) $x
}

# links between the channels
links {
    TAILG -18 1
    STOPB -14 1
    CLKB -12 1
    OUTP -6 1
    O1N -2 1
    O1P 2 1
    OUTN 6 1
    DN -8 0
    DP 8 0
}

# OUTP and OUTN run between VSS shields, and the clock and STOP wires reach as far right as left
# over the latch, so both outputs and both O1 nodes see the same coupling.
foreach x {-10 10} {
    vwire metal2 $x $yvss [lindex $ymiddle 8]
    via1 $x $yvss
    via1 $x [lindex $ymiddle 5]
    via1 $x [lindex $ymiddle 8]
}
hwire metal1 [lindex $ymiddle 5] -10 10
hwire metal1 [lindex $ymiddle 8] -10 10
foreach net {CLKB STOPB TAILG CLK STOP} {
    lappend middlespan($net) 8.5
}
lappend middlespan(STOP) 9

# channel wires from their spans
spanwires bottomspan $ybottom bottomtrack
spanwires topspan $ytop toptrack
spanwires middlespan $ymiddle middletrack

# rails, substrate taps and the row well
tap psub $yvss -19.5 10.5
tap nsub $yvdd -19.7 11.3
r nwell -20.2 [expr {$yp - $wpmax / 2.0 - 0.5}] 11.7 [expr {$yvdd + 0.6}]

# input quad, rows ABBA and BAAB between dummies, in the VDD well above the PMOS row
set yinp2 [expr {$yvdd + 3.5}]
set yinn2 [expr {$yvdd + 4.1}]
set yq2 [expr {$yvdd + 7.6}]
set yq1 [expr {$yvdd + 16.6}]
set yinp1 [expr {$yvdd + 20.2}]
set yinn1 [expr {$yvdd + 20.8}]
set ytap [expr {$yvdd + 21.6}]
array set quadtrack {}
foreach net {DN2 DP2 TAIL DN1 DP1} offset {10.9 11.5 12.1 12.7 13.3} {
    set quadtrack($net) [expr {$yvdd + $offset}]
}
set quadx {-4.0 -2.4 -0.8 0.8 2.4 4.0}
set rows [list $yq1 {D A B B A D} 1 $yq2 {D B A A B D} 2]
foreach {yq pattern row} $rows {
    foreach x $quadx kind $pattern index {0 1 2 3 4 5} {
        set name [expr {$kind eq "A" ? "MINP" : ($kind eq "B" ? "MINN" : "MDUM")}]_${row}_$index
        device $name plvt $x $yq w 5 l 0.75 nf 1
        if {$kind eq "D"} {
            # dummy: gate and both strips joined on metal1 and taken to VDD
            set edge [expr {$row == 1 ? $yq + 2.3 : $yq - 2.9}]
            r metal1 [expr {$x - 0.635}] $edge [expr {$x + 0.635}] [expr {$edge + 0.6}]
            set yvia [expr {$edge + 0.3}]
            set yend [expr {$row == 1 ? $ytap : $yvdd}]
            via1 $x $yvia
            vwire metal2 $x $yvia $yend
            via1 $x $yend
            continue
        }
        # drain towards the centre line, so each half mirrors the other
        set drainside [expr {$x < 0 ? 1 : -1}]
        set xdrain [expr {$x + $drainside * 0.52}]
        set xsource [expr {$x - $drainside * 0.52}]
        set ygatepad [expr {$row == 1 ? $yq + 2.95 : $yq - 2.95}]
        set drainnet [expr {$kind eq "A" ? "DN$row" : "DP$row"}]
        set gatenet [expr {$kind eq "A" ? "INP" : "INN"}]
        set ygate [set y[string tolower $gatenet]$row]
        via1 $x $ygatepad
        vwire metal2 $x $ygatepad $ygate
        via1 $x $ygate
        lappend quadspan($gatenet$row) $x
        foreach xs [list $xsource $xdrain] net [list TAIL $drainnet] {
            via1 $xs $yq
            vwire metal2 $xs $yq $quadtrack($net)
            via1 $xs $quadtrack($net)
            lappend quadspan($net) $xs
        }
    }
}

# quad links: DN and DP down to the rows, TAIL to the tail drain, VDD to the top tap, gates top to bottom
foreach {net x y1 y2 stops} [list \
        DN -8 [lindex $ybottom 2] $quadtrack(DN1) [list [lindex $ytop 2] $quadtrack(DN2)] \
        DP 8 [lindex $ybottom 2] $quadtrack(DP1) [list [lindex $ytop 2] $quadtrack(DP2)] \
        TAIL -10 [lindex $ytop 3] $quadtrack(TAIL) {} \
        TAIL 10 [lindex $ytop 3] $quadtrack(TAIL) {} \
        VDD -11 $yvdd $ytap {} \
        VDD 11 $yvdd $ytap {} \
        INP -6 $yinp2 $yinp1 {} \
        INN 6 $yinn2 $yinn1 {}] {
    vwire metal2 $x $y1 $y2
    via1 $x $y1
    via1 $x $y2
    foreach y $stops { via1 $x $y }
}
lappend quadspan(DN1) -8
lappend quadspan(DN2) -8
lappend quadspan(DP1) 8
lappend quadspan(DP2) 8
lappend quadspan(TAIL) -10 10
lappend quadspan(INP1) -6
lappend quadspan(INP2) -6
lappend quadspan(INN1) 6
lappend quadspan(INN2) 6
foreach net [array names quadspan] {
    if {[string match IN* $net]} {
        set y [set y[string tolower $net]]
    } else {
        set y $quadtrack($net)
    }
    hwire metal1 $y [tcl::mathfunc::min {*}$quadspan($net)] [tcl::mathfunc::max {*}$quadspan($net)]
}
tap nsub $ytap -11.2 11.2
r nwell -11.6 [expr {$yvdd - 1}] 11.6 [expr {$ytap + 0.6}]

# O1 capacitors under the VSS rail, kick capacitors below them, plates on metal4 up to the O1 links
# MIM rules keep 1.34 um between a capacitor and unrelated metal3, and 1.2 um between bottom plates.
set yo [expr {6.05 - $o1side / 2.0}]
set yk [expr {$yo - $o1side / 2.0 - 1.75 - $kickside / 2.0}]
foreach side {-1 1} name {N P} {
    set x [expr {$side * 3.5}]
    device CO1$name mim $x $yo w $o1side l $o1side
    device CK$name mim $x $yk w $kickside l $kickside
    if {$side < 0} {
        foreach cell [list CO1$name CK$name] {
            select cell $cell
            sideways
            select clear
        }
    }
    set xlink [expr {$side * 2}]
    vwire metal4 $xlink $yk 7.7 0.5
    via3 $xlink 7.7
    via2 $xlink 7.7
    vwire metal2 $xlink 7.7 [lindex $ybottom 1]
    set xstrap [expr {$side * 8.5}]
    hwire metal3 $yo $x $xstrap 0.5
    vwire metal3 $xstrap $yo $yvss 0.5
    via2 $xstrap $yvss
    via1 $xstrap $yvss
}

# STOP onto the kick capacitors' bottom plates, from the right
set ybar [expr {$yk - $kickside / 2.0 - 0.6}]
r metal3 [expr {-3.5 - $kickside / 2.0 - 0.2}] [expr {$ybar - 0.4}] 9.25 [expr {$yk - $kickside / 2.0}]
via2 9 $ybar
vwire metal2 9 $ybar [lindex $ymiddle $middletrack(STOP)]
via1 9 [lindex $ymiddle $middletrack(STOP)]

# ports
pin VSS metal1 -19.2 $yvss
pin VDD metal1 -19.4 $yvdd
pin CLK metal1 -17 [lindex $ymiddle $middletrack(CLK)]
pin STOP metal1 -15 [lindex $ymiddle $middletrack(STOP)]
pin INP metal1 -6 $yinp1
pin INN metal1 6 $yinn1
pin OUTP metal2 -6 [lindex $ymiddle 3]
pin OUTN metal2 6 [lindex $ymiddle 3]

select top cell
gds write $output
quit -noprompt
