# Layout drawing procedures

# paint a rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# paint a straight wire of the given width between two points, with square ends
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

# paint a square contact with its landing pads
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# stack vias from one metal to another at a point
proc via {from to x y} {
    # Off-grid cuts are dropped when the GDS is written, so centre them on a 10 nm grid.
    set x [expr {round($x * 100.0) / 100.0}]
    set y [expr {round($y * 100.0) / 100.0}]
    set layers {1 {metal1 via1 metal2} 2 {metal2 via2 metal3} 3 {metal3 via3 metal4}}
    set pads {metal1 0.32 metal2 0.38 metal3 0.5 metal4 0.5}
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $layers $level] below cut above
        square $below $x $y [dict get $pads $below]
        square $above $x $y [dict get $pads $above]
        square $cut $x $y [expr {$level == 1 ? 0.26 : ($level == 2 ? 0.28 : 0.32)}]
    }
}

# label a port on metal in the top cell
# The pad puts the label on a shape of the top cell even where the metal below it is a device's.
proc port {name layer x y} {
    square $layer $x $y [expr {$layer eq "metal1" ? 0.32 : 0.5}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# generate a device and place its origin at a point
# Identical parameters give one generated cell, so the cells are cached by parameters.
set generated [dict create]
proc place {name device parameters x y {orientation 0}} {
    global generated
    set key [list $device {*}$parameters]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$device {*}$parameters]
        load $::cell -silent
        select top cell
        edit
    }
    set cell [dict get $generated $key]
    box values 0 0 0 0
    if {$orientation eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
    identify $name
    select clear
}

# finger pitch of the kit's MOS generator
proc pitch {l} {
    return [expr {max($l + 0.29, 0.48)}]
}

# draw a MOS unit with straps on its fingers
# Even source/drain strips go to one metal2 strap and odd strips to another, each
# given as {y end} where end is the x the strap runs out to. The gate pads are
# joined by metal1 straps on the sides listed in gates, run out to gatex. A mirror
# of -1 flips the unit left to right, so that ABBA columns are true mirror images.
proc mos {name device w l nf x y even odd gates gatex {mirror 1}} {
    set parameters [list w $w l $l nf $nf viagb 100 viagt 100]
    place $name $device $parameters $x $y [expr {$mirror < 0 ? "h" : 0}]
    set p [pitch $l]
    set pfet [string match *pfet* $device]
    set padoffset [expr {$w / 2.0 + ($pfet ? 0.32 : 0.275)}]
    set padhalf [expr {max($l / 2.0 - 0.02, 0.145)}]

    # source and drain straps
    foreach parity {0 1} strap [list $even $odd] {
        if {$strap eq ""} continue
        lassign $strap sy end
        set xs {}
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set sx [expr {$x + $mirror * ($k - $nf / 2.0) * $p}]
            lappend xs $sx
            via 1 2 $sx $sy
        }
        set xs [lsort -real $xs]
        set left [expr {min([lindex $xs 0] - 0.2, [expr {$end eq "" ? $x : $end}])}]
        set right [expr {max([lindex $xs end] + 0.2, [expr {$end eq "" ? $x : $end}])}]
        rect metal2 $left [expr {$sy - 0.25}] $right [expr {$sy + 0.25}]
    }

    # gate straps
    foreach side $gates {
        set sign [expr {$side eq "top" ? 1 : -1}]
        set gy [expr {$y + $sign * $padoffset}]
        set xs {}
        for {set j 0} {$j < $nf} {incr j} {
            # Short gates take their contacts top and bottom in turn.
            if {$l < 0.3 && (($j % 2 == 0) != ($side eq "bottom"))} continue
            lappend xs [expr {$x + $mirror * ($j + 0.5 - $nf / 2.0) * $p}]
        }
        set xs [lsort -real $xs]
        set left [expr {[lindex $xs 0] - $padhalf}]
        set right [expr {[lindex $xs end] + $padhalf}]
        if {$gatex ne ""} {
            set left [expr {min($left, $gatex)}]
            set right [expr {max($right, $gatex)}]
        }
        rect metal1 $left [expr {$gy - 0.115}] $right [expr {$gy + 0.115}]
    }
    if {[llength $gates] == 2 && $gatex ne ""} {
        wire metal1 0.3 $gatex [expr {$y - $padoffset}] $gatex [expr {$y + $padoffset}]
    }
}

# gate pad height of a unit, from its centre
proc gatey {device w y side} {
    set offset [expr {$w / 2.0 + ([string match *pfet* $device] ? 0.32 : 0.275)}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# ring strap height of a unit, from its centre
proc ringy {device w y side} {
    set offset [expr {$w / 2.0 + ([string match *pfet* $device] ? 0.83 : 0.785)}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# straight res_high_po of the characterised width named in device, by its length
# Returns the centre heights of its two terminal pads and of its lower ring strap.
# The tap ring sits with its top strap at ring_top.
proc resistor {name device l x ring_top} {
    set half [expr {$l / 2.0}]
    set y [expr {$ring_top - $half - 2.7625}]
    place $name $device [list l $l viagb 100 viagt 100] $x $y
    return [list [expr {$y - $half - 1.0}] [expr {$y + $half + 1.0}] [expr {$y - $half - 2.6475}]]
}

# tie a terminal pad to the tap ring beside it
proc to_ring {x pad_y ring_y} {
    rect metal1 [expr {$x - 0.5}] $pad_y [expr {$x + 0.5}] $ring_y
}

# folded res_high_po, turned so that both terminals are at the top
# Returns the terminal centres, left one first, their height, and the lower ring strap.
proc snake {name device total x ring_top} {
    # Magic extracts four segments of length s as 4 s plus three times this bend length.
    set bend [expr {$device eq "sky130_fd_pr__res_high_po_0p69" ? 0.19 : -0.53}]
    # Keep every edge on the 5 nm grid, or the turned cell breaks up into slivers.
    set segment [expr {round(($total - 3 * $bend) * 25.0) / 100.0}]
    set half [expr {$segment / 2.0}]
    set y [expr {round(($ring_top - $half - 2.02) * 100.0) / 100.0}]
    place $name $device [list l $segment nx 4 snake 1 viagb 100 viagt 100] $x $y 180
    if {$device eq "sky130_fd_pr__res_high_po_0p69"} {
        set inner 1.41
        set outer 2.1
    } else {
        set inner 2.13
        set outer 3.54
    }
    set bottom [expr {$y + $half - 0.82}]
    set top [expr {$y + $half + 1.34}]
    set centres {}
    foreach sign {-1 1} {
        set x1 [expr {$x + $sign * $inner}]
        set x2 [expr {$x + $sign * $outer}]
        rect mcon [expr {min($x1, $x2) + 0.1}] [expr {$bottom + 0.1}] [expr {max($x1, $x2) - 0.1}] [expr {$top - 0.1}]
        rect metal1 [expr {min($x1, $x2) + 0.04}] [expr {$bottom + 0.04}] [expr {max($x1, $x2) - 0.04}] [expr {$top - 0.04}]
        lappend centres [expr {($x1 + $x2) / 2.0}]
    }
    return [list {*}$centres [expr {($bottom + $top) / 2.0}] [expr {$y - $half - 1.905}]]
}

# stack vias in a row from x1 to x2 at one height, one every step or closer
proc via_row {from to x1 x2 y {step 0.8}} {
    set count [expr {max(1, int(floor(abs($x2 - $x1) / $step)) + 1)}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$count == 1 ? ($x1 + $x2) / 2.0 : $x1 + $i * ($x2 - $x1) / ($count - 1.0)}]
        via $from $to $x $y
    }
}
