# Inverter supply feed layout

# keep the caller's cell, which place loads after each generated device
set caller_cell [expr {[info exists cell] ? $cell : ""}]
set cell feed
source layout/draw.tcl

load feed -silent
select top cell
edit

# give the x of source/drain strip k of an nf-finger unit centred at x
proc strip_x {x nf l k} {
    return [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]
}

# give the x of finger j of an nf-finger unit centred at x
proc finger_x {x nf l j} {
    return [expr {$x + ($j + 0.5 - $nf / 2.0) * [pitch $l]}]
}

# round a terminal height to the 10 nm grid of the vias
# A via pad that sits off its bridge by 2.5 nm leaves a metal1 notch.
proc on_grid {y} {
    return [expr {round($y * 100.0) / 100.0}]
}

# tie a resistor terminal to its ring with a strip of its own width
proc tie {x y ring} {
    rect metal1 [expr {$x - 0.125}] [expr {min($y, $ring)}] [expr {$x + 0.125}] [expr {max($y, $ring)}]
}

# place a single-finger switch with its gate contact on top only
# The source strip runs down to the ring unless tied is 0. Returns the strip centre,
# the gate via height and the bottom and top ring straps.
proc small_switch {name device w x y {tied 1}} {
    place $name $device [list w $w l 0.15 nf 1 botc 0 viagb 100 viagt 100] $x $y
    set pfet [string match *pfet* $device]
    set shift [expr {$pfet ? 0.18 : 0.155}]
    set low [expr {$y - $w / 2.0 - $shift}]
    set ring [expr {$w / 2.0 + ($pfet ? 0.655 : 0.63)}]
    if {$tied} {
        rect metal1 [expr {$x - 0.335}] [expr {$y - $ring}] [expr {$x - 0.105}] $low
    }

    # An NMOS gate via sits 30 nm above its pad, or its metal1 comes within 0.115 um of the strips.
    set gate [expr {$y + $w / 2.0 - $shift + ($pfet ? 0.32 : 0.305)}]
    return [list [expr {$y - $shift}] $gate [expr {$y - $ring}] [expr {$y + $ring}]]
}

puts "feed: bypass"

# place the bypass, two rows of 15 fingers on vddi
set bypass_x 33.01
set bypass_rows {11.05 33.15}
set vddi_straps {}
foreach name {xbypass1 xbypass2} y $bypass_rows {
    place $name sky130_fd_pr__nfet_01v8 {w 20 l 4 nf 15 viagb 100 viagt 100} $bypass_x $y

    # strap the gates and drop every finger to a vddi strap
    foreach side {bottom top} sign {-1 1} {
        set gate_y [gatey nfet 20 $y $side]
        set strap_y [expr {$y + $sign * 8.5}]
        rect metal1 1.0 [expr {$gate_y - 0.115}] 65.02 [expr {$gate_y + 0.115}]
        for {set j 0} {$j < 15} {incr j} {
            set x [finger_x $bypass_x 15 4 $j]
            via 1 2 $x $gate_y
            wire metal2 0.4 $x $gate_y $x $strap_y
            via 2 3 $x $strap_y
        }
        rect metal3 0.5 [expr {$strap_y - 0.6}] 65.8 [expr {$strap_y + 0.6}]
        lappend vddi_straps $strap_y
    }

    # strap the channels to vss
    foreach offset {-5.5 0 5.5} {
        set strap_y [expr {$y + $offset}]
        for {set k 0} {$k <= 15} {incr k} {
            via 1 2 [strip_x $bypass_x 15 4 $k] $strap_y
        }
        rect metal2 0.3 [expr {$strap_y - 0.5}] 65.72 [expr {$strap_y + 0.5}]
    }
    foreach side {bottom top} {
        set ring_y [ringy nfet 20 $y $side]
        via 1 2 0.5 $ring_y
        via 1 2 65.52 $ring_y
    }
}
set bypass_bottom [ringy nfet 20 [lindex $bypass_rows 0] bottom]
set bypass_top [ringy nfet 20 [lindex $bypass_rows 1] top]
foreach x {0.5 65.52} {
    wire metal2 0.5 $x $bypass_bottom $x $bypass_top
}

# run the vss lane down to the bottom edge
rect metal4 40.0 0.0 45.0 $bypass_top
foreach y $bypass_rows {
    foreach offset {-5.5 0 5.5} {
        via_row 2 4 40.5 44.5 [expr {$y + $offset}]
    }
}

# place a row of 0.35 um res_high_po units centred at x and y
# Returns the heights of the units' lower and upper terminal pads and of the ring's lower and upper straps.
proc resistor_row {name l count x y} {
    place $name sky130_fd_pr__res_high_po_0p35 [list l $l nx $count viagb 100 viagt 100] $x $y
    set reach [expr {$l / 2.0 + 0.9975}]
    set ring [expr {$l / 2.0 + 2.645}]
    return [list [on_grid [expr {$y - $reach}]] [on_grid [expr {$y + $reach}]] [expr {$y - $ring}] [expr {$y + $ring}]]
}

puts "feed: dividers"

# place the divider row: dummy, sense units 1 to 9, reference units 10 to 19, dummy
set divider_x 75.325
set divider_y 22.91
lassign [resistor_row xdivider 40 21 $divider_x $divider_y] unit_low unit_high divider_ring_low divider_ring_high
proc divider_unit {i} {
    return [expr {$::divider_x + ($i - 10) * 0.83}]
}

# join neighbours in series, at the bottom after odd units and at the top after even ones
proc divider_bridge {i j y} {
    rect metal1 [divider_unit $i] [expr {$y - 0.16}] [divider_unit $j] [expr {$y + 0.16}]
}
for {set k 1} {$k <= 8} {incr k} {
    divider_bridge $k [expr {$k + 1}] [expr {$k % 2 ? $unit_low : $unit_high}]
}
for {set k 1} {$k <= 9} {incr k} {
    divider_bridge [expr {9 + $k}] [expr {10 + $k}] [expr {$k % 2 ? $unit_low : $unit_high}]
}

# tie the far ends and the dummies to the ring
tie [divider_unit 9] $unit_low $divider_ring_low
tie [divider_unit 19] $unit_high $divider_ring_high
foreach i {0 20} {
    tie [divider_unit $i] $unit_low $divider_ring_low
    tie [divider_unit $i] $unit_high $divider_ring_high
}
rect metal1 65.5 [expr {$divider_ring_low - 0.115}] 67.5 [expr {$divider_ring_low + 0.115}]

puts "feed: feed, diode and gate capacitor"

# place the feed in two rows of 50 fingers, the diode beside the upper row and the gate capacitor
set feed_x 16.835
set feed_rows {57.415 79.605}
set diode_x 34.825
set gatecap_x 45.395
foreach name {xfeed1 xfeed2} y $feed_rows {
    place $name sky130_fd_pr__pfet_01v8 {w 20 l 0.35 nf 50 viagb 100 viagt 100} $feed_x $y
}
place xdiode sky130_fd_pr__pfet_01v8 {w 20 l 0.35 nf 1 viagb 100 viagt 100} $diode_x [lindex $feed_rows 1]
foreach name {xgatecap1 xgatecap2} y $feed_rows {
    place $name sky130_fd_pr__pfet_01v8 {w 20 l 4 nf 4 viagb 100 viagt 100} $gatecap_x $y
}

# strap vdd across all three and vddi across the feed
set vdd_straps {}
set vddi_feed {}
foreach y $feed_rows row {lower upper} {
    foreach offset {-8.0 -1.6 4.8} {
        set strap_y [expr {$y + $offset}]
        lappend vdd_straps $strap_y
        for {set k 0} {$k <= 50} {incr k 2} {
            via 1 2 [strip_x $feed_x 50 0.35 $k] $strap_y
        }
        for {set k 0} {$k <= 4} {incr k} {
            via 1 2 [strip_x $gatecap_x 4 4 $k] $strap_y
        }
        if {$row eq "upper"} {
            via 1 2 [strip_x $diode_x 1 0.35 0] $strap_y
        }
        rect metal2 0.6 [expr {$strap_y - 0.5}] 54.2 [expr {$strap_y + 0.5}]
    }
    foreach offset {-4.8 1.6 8.0} {
        set strap_y [expr {$y + $offset}]
        lappend vddi_feed $strap_y
        for {set k 1} {$k <= 49} {incr k 2} {
            via 1 2 [strip_x $feed_x 50 0.35 $k] $strap_y
        }
        rect metal2 1.2 [expr {$strap_y - 0.5}] 32.45 [expr {$strap_y + 0.5}]
    }

    # strap the gates through feed, diode and capacitor
    foreach side {bottom top} {
        set gate_y [gatey pfet 20 $y $side]
        rect metal1 1.0 [expr {$gate_y - 0.115}] 52.7 [expr {$gate_y + 0.115}]
    }
}

# join the diode drain to its gate strap
set diode_drain [strip_x $diode_x 1 0.35 1]
set diode_y [lindex $feed_rows 1]
rect metal1 [expr {$diode_drain - 0.115}] [expr {$diode_y + 9.9}] [expr {$diode_drain + 0.115}] \
    [expr {[gatey pfet 20 $diode_y top] + 0.1}]

# join the gate straps of the two rows
set gate_straps {}
foreach y $feed_rows {
    lappend gate_straps [gatey pfet 20 $y bottom] [gatey pfet 20 $y top]
}
lassign $gate_straps gate_lowest gate_lower_top gate_upper_bottom gate_highest
via 1 2 52.3 $gate_lower_top
via 1 2 52.3 $gate_upper_bottom
wire metal2 0.3 52.3 $gate_lower_top 52.3 $gate_upper_bottom

# strap the rings, bridged where the rows meet
set ring_bottom [ringy pfet 20 [lindex $feed_rows 0] bottom]
set ring_middle [expr {([ringy pfet 20 [lindex $feed_rows 0] top] + [ringy pfet 20 [lindex $feed_rows 1] bottom]) / 2.0}]
set ring_top [ringy pfet 20 [lindex $feed_rows 1] top]
rect metal1 0.2 [expr {$ring_bottom - 0.115}] 54.6 [expr {$ring_bottom + 0.115}]
rect metal1 0.2 [expr {$ring_middle - 0.38}] 54.6 [expr {$ring_middle + 0.38}]
rect metal1 0.2 [expr {$ring_top - 0.115}] 54.6 [expr {$ring_top + 0.115}]

puts "feed: supply lanes"

# run vddi lanes on metal3 down to the bypass, the first one to the bottom edge
set vddi_top [expr {[lindex [lsort -real $vddi_feed] end] + 0.5}]
foreach lane {{6.5 11.5} {14.5 18.5} {22.5 26.5}} {
    lassign $lane left right
    set bottom [expr {$left == 6.5 ? 0.0 : [lindex $vddi_straps 0]}]
    rect metal3 $left $bottom $right $vddi_top
    foreach y $vddi_feed {
        via_row 2 3 [expr {$left + 0.4}] [expr {$right - 0.4}] $y
    }
}
rect metal3 6.5 44.4 26.5 45.8

# run vdd lanes on metal4, the first one to the bottom edge, with a bus above and below the feed
set ring_straps [list $ring_bottom $ring_middle $ring_top]
foreach lane {{0.5 5.5} {12.0 14.0} {19.5 21.5} {27.5 32.5}} {
    lassign $lane left right
    set bottom [expr {$left == 0.5 ? 0.0 : 44.3}]
    rect metal4 $left $bottom $right 90.7
    foreach y $vdd_straps {
        via_row 2 4 [expr {$left + 0.5}] [expr {$right - 0.5}] $y
    }
    foreach y $ring_straps {
        via_row 1 4 [expr {$left + 0.5}] [expr {$right - 0.5}] $y
    }
}
rect metal4 0.5 88.9 89.0 90.7
rect metal4 0.5 44.3 32.5 46.3

puts "feed: servo amplifier"

# place the tail and control resistors between dummies
set degeneration_x 59.68
set degeneration_y 73.465
place xdegeneration sky130_fd_pr__res_high_po_1p41 {l 28.65 nx 4 viagb 100 viagt 100} \
    $degeneration_x $degeneration_y
set degeneration_low [on_grid [expr {$degeneration_y - 15.32}]]
set degeneration_high [on_grid [expr {$degeneration_y + 15.32}]]
set degeneration_ring_low [expr {$degeneration_y - 16.97}]
set degeneration_ring_high [expr {$degeneration_y + 16.97}]
set units {}
for {set i 0} {$i < 4} {incr i} {
    lappend units [expr {$degeneration_x + ($i - 1.5) * 1.89}]
}
lassign $units dummy_left rtail rcontrol dummy_right
foreach x [list $dummy_left $dummy_right] {
    to_ring $x $degeneration_low $degeneration_ring_low
    to_ring $x $degeneration_high $degeneration_ring_high
}
to_ring $rtail $degeneration_high $degeneration_ring_high
to_ring $rcontrol $degeneration_low $degeneration_ring_low

# place the control device above the tail device in one column
set column_x 65.53
set control_row 81.65
set tail_row 63.55
foreach name {xcontrol xtail} y [list $control_row $tail_row] {
    place $name sky130_fd_pr__nfet_01v8 {w 16 l 1 nf 1 viagb 100 viagt 100} $column_x $y
}
set source_x [strip_x $column_x 1 1 0]
set drain_x [strip_x $column_x 1 1 1]

# join tail_s and control_s to their resistors
via 1 2 $source_x $degeneration_low
via 1 2 $rtail $degeneration_low
wire metal2 0.3 $rtail $degeneration_low $source_x $degeneration_low
via 1 2 $source_x $degeneration_high
via 1 2 $rcontrol $degeneration_high
wire metal2 0.3 $rcontrol $degeneration_high $source_x $degeneration_high

# run the control drain to the gate straps
via 1 2 $drain_x 89.3
via 1 2 52.3 $gate_highest
wire metal2 0.4 52.3 $gate_highest $drain_x $gate_highest
wire metal2 0.3 $drain_x 89.3 $drain_x $gate_highest

# place the pair's source halves: dummy, ref, sense, sense, ref, dummy
set halves_x 70.09
set halves_y 77.79
lassign [resistor_row xhalves 20 6 $halves_x $halves_y] halves_low halves_high halves_ring_low halves_ring_high
set units {}
for {set i 0} {$i < 6} {incr i} {
    lappend units [expr {$halves_x + ($i - 2.5) * 0.83}]
}
lassign $units halves_dummy_left ref_first sense_first sense_second ref_second halves_dummy_right
foreach x [list $halves_dummy_left $halves_dummy_right] {
    tie $x $halves_low $halves_ring_low
    tie $x $halves_high $halves_ring_high
}

# join the halves at the top, ref on metal2 over the sense bridge
rect metal1 $sense_first [expr {$halves_high - 0.15}] $sense_second [expr {$halves_high + 0.15}]
via 1 2 $ref_first $halves_high
via 1 2 $ref_second $halves_high
wire metal2 0.3 $ref_first $halves_high $ref_second $halves_high

# run the far ends to the tail drain
set tail_x [expr {($sense_second + $ref_second) / 2.0}]
rect metal1 $sense_second 66.04 $ref_second 66.36
via 1 2 $tail_x 66.2
via 1 2 $drain_x 66.2
wire metal2 0.3 $drain_x 66.2 $tail_x 66.2

# place the pair in ABBA columns and drop each terminal to its bus
set pair_y 74.4
set buses {pairref_s 69.3 pairsense_s 70.1 reference 70.9 sense 71.7 mirror 77.3 servo 78.1}
set pair_x {}
foreach {column x side} {A1 75.15 A B1 79.11 B B2 83.07 B A2 87.03 A} {
    place xpair$column sky130_fd_pr__nfet_01v8_lvt {w 2 l 2 nf 1 viagb 100 viagt 100} $x $pair_y
    lappend pair_x $x
    set sign [expr {[string index $column 1] eq "1" ? -1 : 1}]
    set source [expr {$x + $sign * 1.145}]
    set drain [expr {$x - $sign * 1.145}]
    if {$side eq "A"} {
        set nets {pairref_s reference mirror}
    } else {
        set nets {pairsense_s sense servo}
    }
    foreach stub $nets stub_x [list $source $x $drain] start [list $pair_y [expr {$pair_y - 1.275}] $pair_y] {
        set end [dict get $buses $stub]
        via 1 2 $stub_x $start
        wire metal2 0.3 $stub_x $start $stub_x $end
        via 2 3 $stub_x $end
    }
}
foreach side {-1 1} {
    set ring_y [expr {$pair_y + $side * 1.785}]
    rect metal1 73.46 [expr {$ring_y - 0.115}] 88.72 [expr {$ring_y + 0.115}]
}

# drop the source halves to their buses
foreach x [list $ref_first $sense_first] net {pairref_s pairsense_s} {
    set end [dict get $buses $net]
    via 1 2 $x 67.4
    wire metal2 0.3 $x 67.4 $x $end
    via 2 3 $x $end
}

# place the loads, their gates strapped to the input load's drain
set load_y 81.2
set loadin_x 77.13
set loadout_x 81.09
foreach name {xloadin xloadout} x [list $loadin_x $loadout_x] {
    place $name sky130_fd_pr__pfet_01v8_lvt {w 2 l 2 nf 1 viagb 100 viagt 100} $x $load_y
}
set mirror_gate [expr {$load_y + 1.32}]
rect metal1 [expr {$loadin_x - 0.98}] [expr {$mirror_gate - 0.115}] [expr {$loadout_x + 0.98}] \
    [expr {$mirror_gate + 0.115}]
rect metal1 [expr {$loadin_x + 1.03}] [expr {$load_y + 0.9}] [expr {$loadin_x + 1.26}] $mirror_gate

# drop the load drains to their buses
# The servo drain lands on the B1 drain stub, since two via2 cuts would sit 0.31 um apart.
set mirror_x [expr {$loadin_x + 1.145}]
via 1 2 $mirror_x [expr {$load_y - 0.5}]
wire metal2 0.3 $mirror_x [expr {$load_y - 0.5}] $mirror_x [dict get $buses mirror]
via 2 3 $mirror_x [dict get $buses mirror]
set servo_x [expr {$loadout_x - 1.145}]
set servo_y [dict get $buses servo]
via 1 2 $servo_x [expr {$load_y - 0.5}]
wire metal2 0.3 $servo_x [expr {$load_y - 0.5}] $servo_x $servo_y
wire metal2 0.3 $servo_x $servo_y [expr {[lindex $pair_x 1] + 1.145}] $servo_y

# tie the load sources to their rings
set load_ring [expr {$load_y + 1.83}]
foreach x [list [expr {$loadin_x - 1.145}] [expr {$loadout_x + 1.145}]] {
    via 1 2 $x [expr {$load_y - 0.5}]
    wire metal2 0.3 $x [expr {$load_y - 0.5}] $x $load_ring
    via 1 2 $x $load_ring
}
rect metal1 75.44 [expr {$load_ring - 0.115}] 82.78 [expr {$load_ring + 0.115}]

# place the mirror switch beside the loads
lassign [small_switch xmirroroff sky130_fd_pr__pfet_01v8 1 84.125 $load_y] mid mirroroff_gate low_ring high_ring
rect metal1 82.55 [expr {$high_ring - 0.115}] 83.6 [expr {$load_ring + 0.115}]
via 1 2 84.345 $mid
wire metal2 0.3 84.345 $mid 85.1 $mid
wire metal2 0.3 85.1 $mid 85.1 [dict get $buses mirror]
via 2 3 85.1 [dict get $buses mirror]

# draw the buses
foreach {net left right} {pairref_s 68.845 88.175 pairsense_s 69.675 84.215 reference 75.15 87.03
        sense 69.93 83.07 mirror 76.295 85.885 servo 61.0 81.925} {
    wire metal3 0.5 $left [dict get $buses $net] $right [dict get $buses $net]
}

puts "feed: integrator"

# place the integrator, three fingers on control
set integrator_x 80.44
set integrator_y 57.37
place xccontrol sky130_fd_pr__nfet_01v8 {w 20 l 4 nf 3 viagb 100 viagt 100} $integrator_x $integrator_y
foreach side {bottom top} {
    set gate_y [gatey nfet 20 $integrator_y $side]
    rect metal1 74.17 [expr {$gate_y - 0.115}] 86.71 [expr {$gate_y + 0.115}]
}

# strap its channel and ring to vss
foreach offset {-5.5 0 5.5} {
    set strap_y [expr {$integrator_y + $offset}]
    for {set k 0} {$k <= 3} {incr k} {
        via 1 2 [strip_x $integrator_x 3 4 $k] $strap_y
    }
    rect metal2 73.45 [expr {$strap_y - 0.5}] 87.45 [expr {$strap_y + 0.5}]
}
set integrator_ring_low [ringy nfet 20 $integrator_y bottom]
set integrator_ring_high [ringy nfet 20 $integrator_y top]
foreach x {73.7 87.2} {
    via 1 2 $x $integrator_ring_low
    via 1 2 $x $integrator_ring_high
    wire metal2 0.5 $x $integrator_ring_low $x $integrator_ring_high
}

# run control from the integrator to the control gate and its lane
set control_bus [gatey nfet 20 $integrator_y top]
set control_gate [gatey nfet 16 $control_row bottom]
via 1 3 74.5 $control_bus
via 1 3 $column_x $control_gate
wire metal3 0.4 59.0 $control_bus 74.5 $control_bus
wire metal3 0.4 $column_x $control_bus $column_x $control_gate

puts "feed: switches"

# place the switch row, PMOS first
set switch_y 49.0
set switches {}
foreach {name device w x tied} {
    xgateoff sky130_fd_pr__pfet_01v8 2 56.3 1
    xpdinvp sky130_fd_pr__pfet_01v8 1 59.3 1
    xpdinvn sky130_fd_pr__nfet_01v8 0.5 62.9 1
    xbiasoff sky130_fd_pr__nfet_01v8 1 65.9 1
    xbiaspass sky130_fd_pr__nfet_01v8 1 68.9 0
    xcontroloff sky130_fd_pr__nfet_01v8 1 71.9 1
} {
    dict set switches $name [list $x {*}[small_switch $name $device $w $x $switch_y $tied]]
}
rect nwell 57.3 [expr {$switch_y - 1.42}] 58.3 [expr {$switch_y + 1.42}]
rect nwell 54.8 [expr {$switch_y - 1.92}] 55.3 [expr {$switch_y + 1.92}]

# take pd down and pdb up to their buses
set pd_y 45.1
set pdb_y 53.0
foreach name {xpdinvp xpdinvn xbiasoff xcontroloff xgateoff xbiaspass} {
    lassign [dict get $switches $name] x mid gate
    set end [expr {$name in {xgateoff xbiaspass} ? $pdb_y : $pd_y}]
    via 1 3 $x $gate
    wire metal3 0.4 $x $gate $x $end
}
foreach name {xpdinvp xpdinvn} {
    lassign [dict get $switches $name] x mid
    set drain [expr {$x + 0.22}]
    set riser [expr {$x + 0.95}]
    via 1 2 $drain $mid
    wire metal2 0.3 $drain $mid $riser $mid
    wire metal2 0.3 $riser $mid $riser $pdb_y
    via 2 3 $riser $pdb_y
}
wire metal3 0.4 56.3 $pdb_y 73.0 $pdb_y
wire metal3 0.4 57.0 $pd_y 88.3 $pd_y

# run pdb on metal4 up to the mirror switch
via 3 4 73.0 $pdb_y
wire metal4 0.4 73.0 $pdb_y 73.0 83.6
wire metal4 0.4 73.0 83.6 84.125 83.6
wire metal4 0.4 84.125 83.6 84.125 $mirroroff_gate
via 1 4 84.125 $mirroroff_gate

# run the gate switch drain to the lowest gate strap
set mid [lindex [dict get $switches xgateoff] 1]
via 1 2 56.52 $mid
via 1 2 52.5 $gate_lowest
wire metal2 0.3 56.52 $mid 57.25 $mid
wire metal2 0.3 57.25 $mid 57.25 $gate_lowest
wire metal2 0.3 57.25 $gate_lowest 52.5 $gate_lowest

# bridge bias between the off and pass switches and run it to the tail gate
set mid [lindex [dict get $switches xbiasoff] 1]
set tail_gate [gatey nfet 16 $tail_row bottom]
rect metal1 66.12 [expr {$mid - 0.15}] 68.68 [expr {$mid + 0.15}]
via 1 2 67.4 $mid
via 1 2 $column_x $tail_gate
wire metal2 0.3 67.4 $mid 67.4 $tail_gate
wire metal2 0.3 67.4 $tail_gate $column_x $tail_gate

# run ib_nc from the pass switch to its lane
set mid [lindex [dict get $switches xbiaspass] 1]
via 1 2 69.12 $mid
wire metal2 0.3 69.12 $mid 69.85 $mid
wire metal2 0.3 69.85 $mid 69.85 46.0
wire metal2 0.3 69.85 46.0 64.5 46.0
via 2 4 64.5 46.0

# run the control switch drain to control
set mid [lindex [dict get $switches xcontroloff] 1]
via 1 2 72.12 $mid
wire metal2 0.3 72.12 $mid 72.85 $mid
wire metal2 0.3 72.85 $mid 72.85 $control_bus
via 2 3 72.85 $control_bus

puts "feed: divider switches and taps"

# place the sense switch, body on its vddi source
lassign [small_switch xsensesw sky130_fd_pr__pfet_01v8 2 86.2 42.1] mid sense_gate low_ring high_ring
via 1 3 85.98 41.65
wire metal3 0.5 65.8 41.65 85.98 41.65
via 1 2 86.42 42.6

# run sensetop0 along the divider tops
set sensetop_x [divider_unit 1]
via 1 2 $sensetop_x 43.3
wire metal2 0.3 $sensetop_x 43.3 $sensetop_x 42.75
wire metal2 0.3 $sensetop_x 42.75 86.42 42.75
wire metal2 0.3 86.42 42.6 86.42 42.75

# place the reference switch on the vdd lane, reftop0 over the sense run on metal3
lassign [small_switch xrefsw sky130_fd_pr__pfet_01v8 2 86.2 34.0] mid ref_gate low_ring high_ring
via 1 4 86.5 $low_ring
wire metal4 1.0 86.5 $low_ring 86.5 89.0
via 1 2 86.42 $mid
wire metal2 0.3 86.42 $mid 87.3 $mid
via 2 3 87.3 $mid
set reftop_x [divider_unit 10]
via 1 3 $reftop_x 44.3
wire metal3 0.4 87.3 $mid 87.3 44.3
wire metal3 0.4 87.3 44.3 $reftop_x 44.3

# take pd down the right edge to both gates
via 2 3 88.3 $pd_y
wire metal2 0.3 88.3 $pd_y 88.3 $ref_gate
foreach gate_y [list $sense_gate $ref_gate] {
    rect metal1 86.055 [expr {$gate_y - 0.115}] 88.45 [expr {$gate_y + 0.115}]
    via 1 2 88.3 $gate_y
}

# run both taps up to the pair on metal4
set sense_x [expr {([divider_unit 3] + [divider_unit 4]) / 2.0}]
via 1 4 $sense_x $unit_low
wire metal4 0.4 $sense_x $unit_low $sense_x [dict get $buses sense]
via 3 4 $sense_x [dict get $buses sense]
set reference_x [expr {([divider_unit 13] + [divider_unit 14]) / 2.0}]
rect metal1 [divider_unit 13] 43.14 [divider_unit 14] [expr {$unit_high + 0.15}]
via 1 4 $reference_x 43.3
wire metal4 0.4 $reference_x 43.3 $reference_x [dict get $buses reference]
via 3 4 $reference_x [dict get $buses reference]

puts "feed: rings"

# tie the NMOS switch rings down to the bypass and divider rings
foreach {name x ring} [list xpdinvn 62.5 $bypass_top xbiasoff 65.4 $bypass_top xbiaspass 68.1 $divider_ring_high \
        xcontroloff 71.3 $divider_ring_high] {
    set low_ring [lindex [dict get $switches $name] 3]
    rect metal1 [expr {$x - 0.15}] [expr {$ring - 0.115}] [expr {$x + 0.15}] $low_ring
}

# tie the other vss rings together
rect metal1 67.95 [lindex [dict get $switches xbiaspass] 4] 68.25 $halves_ring_low
rect metal1 63.5 54.65 64.55 [expr {$degeneration_ring_low + 0.115}]
rect metal1 64.35 $bypass_top 64.65 54.88
foreach x {76.0 84.0} {
    rect metal1 [expr {$x - 0.15}] [expr {$divider_ring_high - 0.115}] [expr {$x + 0.15}] \
        [expr {$integrator_ring_low + 0.115}]
}
rect metal1 73.45 [expr {$integrator_ring_high - 0.115}] 73.75 [expr {$pair_y - 1.785 + 0.115}]
rect metal1 55.5 [expr {$degeneration_ring_high - 0.115}] 72.9 [expr {$degeneration_ring_high + 0.115}]

# tie the PMOS switch rings to the capacitor ring and the loads to the top rail
set gateoff_ring [lindex [dict get $switches xgateoff] 3]
set pdinvp_ring [lindex [dict get $switches xpdinvp] 3]
rect metal1 54.3 [expr {$ring_bottom - 0.115}] 55.8 [expr {$gateoff_ring + 0.115}]
rect metal1 56.9 [expr {$gateoff_ring - 0.115}] 58.7 [expr {$pdinvp_ring + 0.115}]
rect metal1 73.6 [expr {$degeneration_ring_high - 0.16}] 88.7 [expr {$degeneration_ring_high + 0.16}]
rect metal1 78.95 $load_ring 79.25 $degeneration_ring_high
via_row 1 4 74.5 88.0 $degeneration_ring_high

puts "feed: ports"

# run the signal lanes down to pads at the bottom edge
foreach {x top} [list 57.0 $pd_y 59.0 $control_bus 61.0 $servo_y 64.5 46.0] {
    rect metal4 [expr {$x - 0.25}] 0.0 [expr {$x + 0.25}] $top
    rect metal4 [expr {$x - 0.5}] 0.0 [expr {$x + 0.5}] 1.0
    if {$x != 64.5} {
        via 3 4 $x $top
    }
}

# label the pads
port vdd metal4 3.0 0.5
port vddi metal3 9.0 0.5
port vss metal4 42.5 0.5
port pd metal4 57.0 0.5
port control metal4 59.0 0.5
port servo metal4 61.0 0.5
port ib_nc metal4 64.5 0.5

# hand the cell name back to the caller
if {$caller_cell ne ""} {
    set cell $caller_cell
}
