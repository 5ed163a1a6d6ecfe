# wimsar layout helpers: paint, wires, vias and kit devices, all in um

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    r $layer [expr {min($x1, $x2) - 0.13}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.13}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    r $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# via1 with pads 0.26 wide and 0.32 tall, so that vias 0.44 apart on one device clear each other
proc via1 {x y} {
    r metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    r metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    r metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

array set kit {
    n sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    p sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    phvt sky130_fd_pr__pfet_01v8_hvt
    mim sky130_fd_pr__cap_mim_m3_1
}

# kit device centred on (x, y), gate contacts above and below the diffusion
proc device {name model x y args} {
    global kit
    if {[info exists kit($model)]} { set model $kit($model) }
    box 0um 0um 0um 0um
    if {[string match *cap_mim* $model]} {
        magic::gencell sky130::$model $name {*}$args
    } else {
        magic::gencell sky130::$model $name {*}$args guard 0 topc 1 botc 1
    }
    select cell $name
    set bounds [box values]
    set dx [expr {$x - ([lindex $bounds 2] - [lindex $bounds 0]) * 0.005 / 2.0}]
    set dy [expr {$y - ([lindex $bounds 3] - [lindex $bounds 1]) * 0.005 / 2.0}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# substrate or well tap strip under a metal1 rail
proc tap {kind y x1 x2} {
    r ${kind}diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    r ${kind}diffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    r locali [expr {$x1 + 0.1}] [expr {$y - 0.165}] [expr {$x2 - 0.1}] [expr {$y + 0.165}]
    r viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    r metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc pin {name layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

# strip centre of a single-finger device, left or right of its gate
proc strip {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

# unused gate contact, grown to the metal1 area rule
proc sparepad {x yedge l direction} {
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    r metal1 [expr {$x - $half}] [expr {$yedge + $direction * 0.16}] [expr {$x + $half}] [expr {$yedge + $direction * 0.48}]
}

# A row of single-finger devices. Each strip drops on metal2 to its net's channel track, or to the
# rail, on the side given by direction (-1 below, 1 above); the gate via sits on the other side.
# Each device is name model x w l gate-net left-net right-net.
proc row {devices y direction rail yrail tracks trackname spanname gatename} {
    upvar $trackname track $spanname span $gatename gatey
    foreach {name model x w l gate left right} $devices {
        device $name $model $x $y w $w l $l nf 1
        foreach side {-1 1} net [list $left $right] {
            set xs [strip $x $l $side]
            via1 $xs $y
            if {$net eq $rail} {
                set yt $yrail
            } else {
                set yt [lindex $tracks $track($net)]
                lappend span($net) $xs
            }
            vwire metal2 $xs $y $yt
            via1 $xs $yt
        }
        set gatey($name) [expr {$y - $direction * ($w / 2.0 + 0.45)}]
        via1 $x $gatey($name)
        sparepad $x [expr {$y + $direction * $w / 2.0}] $l $direction
    }
}

# channel wires, one a net, over the span of its vias
proc spanwires {spanname tracks trackname} {
    upvar $spanname span $trackname track
    foreach net [array names span] {
        hwire metal1 [lindex $tracks $track($net)] [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)]
    }
}

# metal2 links from a net's bottom-channel track to its top-channel track, with a via on its middle
# track where the net has one there; each link is net x in-middle
proc links {list} {
    foreach name {ybottom ytop ymiddle bottomtrack toptrack middletrack bottomspan topspan middlespan} {
        upvar $name $name
    }
    foreach {net x inmiddle} $list {
        set y1 [lindex $ybottom $bottomtrack($net)]
        set y2 [lindex $ytop $toptrack($net)]
        vwire metal2 $x $y1 $y2
        via1 $x $y1
        via1 $x $y2
        lappend bottomspan($net) $x
        lappend topspan($net) $x
        if {$inmiddle} {
            via1 $x [lindex $ymiddle $middletrack($net)]
            lappend middlespan($net) $x
        }
    }
}
