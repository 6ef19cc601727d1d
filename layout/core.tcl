# Receiver core layout

set output build/layout/core.gds
source layout/feed.tcl
set cell core
source layout/draw.tcl

load core -silent
select top cell
edit

puts "core: inverters"

# inverters, main (A) and replica (B) in ABBA columns
# Each column holds one half of an inverter, NMOS below PMOS. Mirrored columns keep
# every input wire beside its own side's wires, so out never runs next to inr.
set nmos_y 40.0
set pmos_y 50.0
set inverter {A1 4 1 in out  B1 12 -1 inr outr  B2 20 1 inr outr  A2 28 -1 in out}
set busy {out 57.0 outr 55.0}
foreach {column x m gate drain} $inverter {
    set gatex [expr {$x - 3.0 * $m}]
    set drainx [expr {$x + 3.0 * $m}]
    mos xn$column sky130_fd_pr__nfet_01v8_lvt 3 0.15 4 $x $nmos_y \
        [list [expr {$nmos_y - 0.75}] ""] [list [expr {$nmos_y + 0.75}] $drainx] {top bottom} $gatex $m
    mos xp$column sky130_fd_pr__pfet_01v8_lvt 5 0.35 6 $x $pmos_y \
        [list [expr {$pmos_y + 1.5}] ""] [list [expr {$pmos_y - 1.5}] $drainx] {top bottom} $gatex $m

    # sources to the rails
    set vss_y [ringy nfet 3 $nmos_y bottom]
    set vdd_y [ringy pfet 5 $pmos_y top]
    wire metal2 0.3 $x $vss_y $x [expr {$nmos_y - 0.75}]
    via 1 2 $x $vss_y
    wire metal2 0.3 $x [expr {$pmos_y + 1.5}] $x $vdd_y
    via 1 2 $x $vdd_y

    # gate from the NMOS straps up to the PMOS strap
    wire metal1 0.3 $gatex [gatey nfet 3 $nmos_y bottom] $gatex [gatey pfet 5 $pmos_y bottom]

    # drain up to its output bus
    set top [dict get $busy $drain]
    wire metal2 0.4 $drainx [expr {$nmos_y + 0.5}] $drainx $top
    via 2 3 $drainx $top
}

# rails over the ring straps
set vss_inverter [ringy nfet 3 $nmos_y bottom]
set vdd_rail [ringy pfet 5 $pmos_y top]
set vss_inverter [expr {$vss_inverter - 0.1}]
set vdd_rail [expr {$vdd_rail + 0.1}]
wire metal1 0.43 -9.5 $vss_inverter 41.5 $vss_inverter

# supply rails over the PMOS rings
# The inverters' sources and wells are on vddi, fed from the supply feed, and the NC sources beside them on vdd.
wire metal1 0.43 -28.0 $vdd_rail -2.0 $vdd_rail
wire metal1 0.43 -1.0 $vdd_rail 33.0 $vdd_rail
wire metal1 0.43 34.0 $vdd_rail 63.0 $vdd_rail

# vddi strap over the inverter rail
wire metal4 2.0 -1.0 $vdd_rail 33.0 $vdd_rail
foreach {column x m gate drain} $inverter {
    foreach offset {-1.0 0.0 1.0} {
        via 1 4 [expr {$x + $offset}] $vdd_rail
    }
}

# output buses above the PMOS row
wire metal3 0.4 6.8 57.0 25.2 57.0
wire metal3 0.4 8.8 55.0 23.2 55.0

puts "core: input channel and NC cell"

# input channel over the NC pair row
# in and inr run as equal, mirrored buses, each between grounded metal3 shields.
set in_y 29.8
set inr_y 28.2
set channel_left -2.6
set channel_right 34.6
wire metal3 0.4 $channel_left $in_y $channel_right $in_y
wire metal3 0.4 $channel_left $inr_y $channel_right $inr_y
foreach shield_y {30.75 29.0 27.35} {
    wire metal3 0.4 -3.6 $shield_y 35.8 $shield_y
}
foreach shield_x {-3.4 35.6} {
    wire metal3 0.4 $shield_x 27.35 $shield_x 30.75
}

# inverter gates down to the channel
set gate_y [gatey nfet 3 $nmos_y bottom]
wire metal1 0.23 15.0 $gate_y 17.0 $gate_y
foreach {x net_y} [list 1.0 $in_y 31.0 $in_y 16.0 $inr_y] {
    via 1 2 $x $gate_y
    wire metal2 0.3 $x $gate_y $x $net_y
    via 2 3 $x $net_y
}

# NC pair, cross-coupled, in ABBA columns
# A is the device with its drain on in (Ma), B the one with its drain on inr (Mb).
set pair_y 28.0
set tail_y 15.0
set pair {A1 7 1  B1 13 -1  B2 19 1  A2 25 -1}
foreach {column x m} $pair {
    set gatex [expr {$x - 2.0 * $m}]
    if {[string index $column 0] eq "A"} {
        set drain_y $in_y
        set gate_net_y $inr_y
        set link_y 20.0
    } else {
        set drain_y $inr_y
        set gate_net_y $in_y
        set link_y 18.5
    }
    mos xpair$column sky130_fd_pr__nfet_01v8_lvt 4 0.15 3 $x $pair_y \
        [list 26.8 ""] [list $drain_y ""] {top bottom} $gatex $m
    via 2 3 $x $drain_y
    via 1 3 $gatex $gate_net_y

    # tie the top shield to the ring
    via 1 3 $x [ringy nfet 4 $pair_y top]

    # source down to the tail drain
    wire metal2 0.3 $x 26.8 $x $link_y
}

# NC tails in the same ABBA columns, with the bias diode and the PMOS reference sink at the ends
# All six share one gate strap on ib_nc, so the tails mirror the diode closely.
set tail {Mdn 1 1 20.0 11.0  A1 7 1 20.0 12.5  B1 13 -1 18.5 11.0  B2 19 1 18.5 11.0  A2 25 -1 20.0 12.5
    Msink 31 -1 20.0 11.0}
foreach {column x m drain_y source_y} $tail {
    set gates {bottom}
    if {$column eq "Mdn"} {
        set gates {top bottom}
    }
    mos xtail$column sky130_fd_pr__nfet_01v8 16 1 1 $x $tail_y \
        [list $source_y ""] [list $drain_y ""] $gates "" $m
    if {[string match {[AB]*} $column]} {
        via 2 3 $x $drain_y
        via 2 3 $x $source_y
    }
}
set ib_nc_y [gatey nfet 16 $tail_y bottom]
wire metal1 0.23 0.4 $ib_nc_y 31.6 $ib_nc_y
set vss_tail [expr {[ringy nfet 16 $tail_y bottom] - 0.1}]
wire metal1 0.43 -22.0 $vss_tail 60.0 $vss_tail

# diode drain to its own gate
wire metal2 0.3 1.0 20.0 1.0 [gatey nfet 16 $tail_y top]
via 1 2 1.0 [gatey nfet 16 $tail_y top]

# tail buses
wire metal3 0.4 7.0 20.0 25.0 20.0
wire metal3 0.4 11.6 18.5 19.0 18.5
wire metal3 0.4 1.0 12.5 25.0 12.5
wire metal3 0.4 13.0 11.0 31.0 11.0


# tail and bias resistors under the tail row, with their tap rings on the vss rail
wire metal1 1.43 -22.0 5.615 60.0 5.615
foreach {name l x net} {xrdn 28.65 -2.6 rdn  xrta 13.76 1.0 rta  xrtb 13.76 31.0 rtb  xrsink 28.65 34.6 rsink} {
    lassign [resistor $name sky130_fd_pr__res_high_po_1p41 $l $x 5.13] low high ring
    to_ring $x $low $ring
    set terminal($net) [list $x $high]
}
lassign $terminal(rta) x y
via 1 3 $x $y
wire metal3 0.4 $x $y $x 12.5
lassign $terminal(rtb) x y
via 1 3 $x $y
wire metal3 0.4 $x $y $x 11.0
lassign $terminal(rdn) x y
via 1 2 $x $y
wire metal2 0.3 $x $y $x 11.0
wire metal2 0.5 $x 11.0 1.0 11.0
lassign $terminal(rsink) x y
via 1 2 $x $y
wire metal2 0.3 $x $y $x 11.0
wire metal2 0.5 31.0 11.0 $x 11.0

# MIM capacitors side by side under the tails: Cc between the pair sources, and the photodiode dummy
place xcc sky130_fd_pr__cap_mim_m3_1 {w 5.77 l 5.77} 8.5 -5.0
set dummy_w 9.5
place xcdummy sky130_fd_pr__cap_mim_m3_1 [list w $dummy_w l $dummy_w] 21.5 -5.0

# Cc top plate to sa, bottom plate to sb
wire metal4 0.6 8.5 -3.0 8.5 20.0
via 3 4 8.5 20.0
wire metal4 0.48 12.055 -5.0 12.055 18.5
via 3 4 12.055 18.5

# dummy top plate to inr, bottom plate to vss
wire metal4 0.6 20.0 -1.0 20.0 $inr_y
via 3 4 20.0 $inr_y
set dummy_strip [expr {21.5 + $dummy_w / 2.0 + 0.67}]
wire metal4 0.48 $dummy_strip -5.0 $dummy_strip 5.615
via 1 4 $dummy_strip 5.615

puts "core: NC current sources and bias"

# NC current sources, folded resistors and the PMOS reference diode beside the PMOS row
# Msa and Msb mirror each other about the centre, as do their drops into the channel.
set source_y 50.5
set strap_y 50.84
set pbias_y 50.0
lassign [snake xrsa sky130_fd_pr__res_high_po_1p41 96.23 -14.5 52.6] vdd_a rsa terminal_y ring_a
lassign [snake xrsb sky130_fd_pr__res_high_po_1p41 96.23 46.5 52.6] rsb vdd_b terminal_y ring_b
lassign [snake xrdp sky130_fd_pr__res_high_po_0p69 94.18 60.0 52.6] rdp vdd_p terminal_y ring_p
foreach {name x drop gatex resistor net_y} [list xmsa -5.0 -2.0 -8.0 $rsa $in_y  xmsb 37.0 34.0 40.0 $rsb $inr_y] {
    mos $name sky130_fd_pr__pfet_01v8_lvt 4 1 2 $x $source_y \
        [list $strap_y $resistor] [list 49.2 $drop] {top bottom} $gatex
    via 1 2 $resistor $strap_y
    wire metal2 0.4 $drop 49.2 $drop $net_y
    via 2 3 $drop $net_y
    via 1 4 $gatex $pbias_y
}
mos xmdp sky130_fd_pr__pfet_01v8_lvt 4 1 1 54.0 $source_y \
    [list 49.2 52.0] [list $strap_y $rdp] {top bottom} 52.0
via 1 2 $rdp $strap_y
via 1 2 52.0 49.2
via 1 4 52.0 $pbias_y

# resistor tops to vdd, rings to the vss rail below
foreach x [list $vdd_a $vdd_b $vdd_p] {
    via 1 2 $x $terminal_y
    wire metal2 0.3 $x $terminal_y $x $vdd_rail
    via 1 2 $x $vdd_rail
}
foreach x {-14.5 46.5 60.0} ring [list $ring_a $ring_b $ring_p] {
    via 1 2 $x $ring
    wire metal2 0.3 $x $ring $x 5.615
    via 1 2 $x 5.615
}

# pbias from the sink up to the source gates
wire metal2 0.5 31.0 20.0 32.6 20.0
via 2 4 32.6 20.0
wire metal4 0.4 32.6 20.0 32.6 $pbias_y
wire metal4 0.4 -8.0 $pbias_y 52.0 $pbias_y

puts "core: feedback resistors"

# feedback resistors, two halves each, interleaved ABBA with a dummy at each end
set rf_low 0
foreach {name x} {xrfd1 7.0  xrfa1 10.6  xrfb1 14.2  xrfb2 17.8  xrfa2 21.4  xrfd2 25.0} {
    lassign [resistor $name sky130_fd_pr__res_high_po_1p41 21.375 $x 84.95] rf_low rf_high rf_ring
    set rf_x($name) $x
}
set rf_top 84.835
foreach x [list $rf_x(xrfd1) $rf_x(xrfd2)] {
    to_ring $x $rf_low $rf_ring
    to_ring $x $rf_high $rf_top
}
wire metal1 0.43 -20.5 [expr {$rf_ring - 0.1}] 27.0 [expr {$rf_ring - 0.1}]

# halves joined at the top
rect metal1 $rf_x(xrfb1) [expr {$rf_high - 0.6}] $rf_x(xrfb2) [expr {$rf_high + 0.6}]
via 1 2 $rf_x(xrfa1) $rf_high
via 1 2 $rf_x(xrfa2) $rf_high
wire metal2 0.4 $rf_x(xrfa1) $rf_high $rf_x(xrfa2) $rf_high

# lower ends to the outputs
via 1 3 $rf_x(xrfa2) $rf_low
wire metal3 0.4 $rf_x(xrfa2) $rf_low $rf_x(xrfa2) 57.0
via 1 2 $rf_x(xrfb2) $rf_low
wire metal2 0.4 $rf_x(xrfb2) $rf_low $rf_x(xrfb2) 55.0
via 2 3 $rf_x(xrfb2) 55.0

# vss links between the rails
foreach x {-9.0 41.0} {
    via 1 2 $x $vss_inverter
    wire metal2 0.3 $x $vss_inverter $x 5.615
    via 1 2 $x 5.615
}
foreach x {-3.4 35.6} {
    via 2 3 $x 27.35
    wire metal2 0.3 $x 27.35 $x 5.615
    via 1 2 $x 5.615
}
via 1 2 -20.5 5.615
wire metal2 0.3 -20.5 5.615 -20.5 [expr {$rf_ring - 0.1}]
via 1 2 -20.5 [expr {$rf_ring - 0.1}]

puts "core: feedback switches and clamps"

# switched feedback paths and input clamp of one TIA, mirrored for the replica
# m is +1 for the main side (left) and -1 for the replica (right), so x = cx + m dx mirrors about
# x = 16. The three switches stand in a column between an input trunk (inner side) and an output
# trunk (outer side), with the two resistors and the compensation capacitor outside the column.
proc feedback_paths {name cx m fb_route} {
    set fb_x [expr {$cx + 3.2 * $m}]
    set out_x [expr {$cx - 2.83 * $m}]
    set vss_x [expr {$cx - 2.2 * $m}]
    set gate_x [expr {$cx + 1.8 * $m}]
    set gain_x [expr {$cx + 2.4 * $m}]
    set orientation [expr {$m < 0 ? "h" : 0}]

    # clamp, diode-connected from the input to the output
    mos xclamp$name sky130_fd_pr__nfet_01v8 3 0.15 1 $cx 63.0 \
        [list 62.4 $fb_x] [list 63.6 $out_x] {bottom} $gate_x $m
    wire metal1 0.3 $gate_x [gatey nfet 3 63.0 bottom] $gate_x 62.4
    via 1 2 $gate_x 62.4

    # A short single finger has its gate contact at the bottom, and the generator leaves a small
    # metal1 pad above it, which is widened to the minimum area.
    foreach {w y} {3 63.0 4 70.0} {
        set pad_y [gatey nfet $w $y top]
        rect metal1 [expr {$cx - 0.3}] [expr {$pad_y - 0.115}] [expr {$cx + 0.3}] [expr {$pad_y + 0.17}]
    }

    # power-down switch
    mos xpd$name sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 $cx 70.0 \
        [list 69.2 $fb_x] [list 70.8 [expr {$cx - 12.0 * $m}]] {bottom} $gate_x $m
    wire metal1 0.3 $gate_x [gatey nfet 4 70.0 bottom] $gate_x 73.0
    via 1 4 $gate_x 73.0
    wire metal4 0.4 $gate_x 73.0 $gate_x 90.0
    via 2 4 $gate_x 90.0

    # low-gain switch, its drain shared by both fingers on the input
    mos xlo$name sky130_fd_pr__nfet_03v3_nvt 3 0.5 2 $cx 77.0 \
        [list 77.9 [expr {$cx - 6.0 * $m}]] [list 76.1 $fb_x] {top bottom} $gain_x $m
    via 1 3 $gain_x [gatey nfet 3 77.0 top]
    wire metal3 0.4 $gain_x [gatey nfet 3 77.0 top] $gain_x 88.0

    # input and output trunks
    wire metal3 0.4 $fb_x $fb_route $fb_x 76.1
    foreach y [list $fb_route 62.4 69.2 76.1] {
        via 2 3 $fb_x $y
    }
    wire metal3 0.4 $out_x 63.6 $out_x 80.2
    via 2 3 $out_x 63.6

    # rings to a vss line beside the column
    wire metal1 0.3 $vss_x 58.065 $vss_x [ringy nfet 3 77.0 top]
    foreach {w y ring} {3 63.0 0.785  4 70.0 0.785  3 77.0 0.965} {
        foreach sign {-1 1} {
            set ring_y [expr {$y + $sign * ($w / 2.0 + $ring)}]
            rect metal1 $cx [expr {$ring_y - 0.115}] $vss_x [expr {$ring_y + 0.115}]
        }
    }

    # low-gain resistor, lo_mid at the top and the output at the bottom
    set lo_x [expr {$cx - 6.0 * $m}]
    lassign [resistor xrlo$name sky130_fd_pr__res_high_po_2p85 10.95 $lo_x 79.66] low high ring
    via 1 2 $lo_x $high
    via 1 3 $lo_x $low
    wire metal3 0.4 $lo_x $low $out_x $low
    rect metal1 [expr {$lo_x + 1.9 * $m}] [expr {$ring - 0.115}] [expr {$vss_x + 0.15 * $m}] [expr {$ring + 0.115}]

    # power-down resistor, pd_mid at the top and the output at the bottom
    set pd_x [expr {$cx - 12.0 * $m}]
    lassign [resistor xrpd$name sky130_fd_pr__res_high_po_5p73 2 $pd_x 72.5625] low high ring
    via 1 2 $pd_x $high
    via 1 3 $pd_x $low
    wire metal3 0.4 $pd_x $low $out_x $low
    rect metal1 [expr {$pd_x + 3.3 * $m}] [expr {$ring - 0.115}] [expr {$lo_x - 1.9 * $m}] [expr {$ring + 0.115}]

    # compensation capacitor across the low-gain resistor, top plate on lo_mid
    place xclo$name sky130_fd_pr__cap_mim_m3_1 {w 5 l 5} $lo_x 86.0 $orientation
    via 1 4 $lo_x 77.9
    wire metal4 0.6 $lo_x 77.9 $lo_x 85.0
    wire metal4 0.48 $out_x 86.0 $out_x 80.2
    via 3 4 $out_x 80.2
}

# input routes from the lower Rf ends out to each side's trunk
set fb_route 61.0
via 1 2 $rf_x(xrfa1) $rf_low
wire metal2 0.3 $rf_x(xrfa1) $rf_low $rf_x(xrfa1) $fb_route
wire metal2 0.3 $rf_x(xrfa1) $fb_route -6.8 $fb_route
via 1 2 $rf_x(xrfb1) $rf_low
wire metal2 0.3 $rf_x(xrfb1) $rf_low $rf_x(xrfb1) $fb_route
wire metal2 0.3 $rf_x(xrfb1) $fb_route 38.8 $fb_route
feedback_paths a -10.0 1 $fb_route
feedback_paths b 42.0 -1 $fb_route

# outputs out to the trunks
wire metal3 0.4 -12.83 63.6 -12.83 57.0
wire metal3 0.4 -12.83 57.0 6.8 57.0
wire metal3 0.4 44.83 63.6 44.83 55.0
wire metal3 0.4 44.83 55.0 23.2 55.0

# vss rail under the Rf row, out to the replica side
wire metal1 0.43 27.0 [expr {$rf_ring - 0.1}] 46.0 [expr {$rf_ring - 0.1}]

# gain_lo and pd buses above the Rf row
wire metal3 0.4 -7.6 88.0 39.6 88.0
wire metal2 0.4 -23.0 90.0 64.0 90.0

# vdd risers at both sides, joined above the buses
foreach x {-28.0 60.0} {
    via 1 3 $x $vdd_rail
    wire metal3 0.6 $x $vdd_rail $x 94.0
}
wire metal3 0.6 -28.0 94.0 60.0 94.0

puts "core: supply feed"

# supply feed above the buses, its ports along its lower edge
set feed_x -26.0
set feed_y 98.0
box values 0 0 0 0
getcell feed child 0 0 parent ${feed_x}um ${feed_y}um
identify xfeed
select clear

# vdd lane down to the vdd bar
rect metal4 -25.5 93.7 -20.5 $feed_y
foreach x {-24.5 -23.0 -21.5} {
    via 3 4 $x 94.0
}

# vddi lane into a bar, and two mirrored risers down to the inverters' strap
rect metal3 -19.5 95.0 30.0 97.0
rect metal3 -19.5 96.0 -14.5 $feed_y
foreach {left right} {2.0 5.0 27.0 30.0} {
    rect metal4 $left 53.4 $right 97.0
    foreach x [list [expr {$left + 0.5}] [expr {($left + $right) / 2.0}] [expr {$right - 0.5}]] {
        via 3 4 $x 96.0
    }
}

# vss lane down to the Rf rings
rect metal4 14.0 84.9 19.0 $feed_y
foreach x [list $rf_x(xrfb1) $rf_x(xrfb2)] {
    via 1 4 $x 84.835
}

# pd down to the pd bus
wire metal4 0.5 31.0 $feed_y 31.0 90.0
via 2 4 31.0 90.0

# ib_nc round the right side to the tail gate strap
wire metal4 0.5 38.5 $feed_y 38.5 97.0
wire metal4 0.5 38.5 97.0 66.0 97.0
wire metal4 0.5 66.0 97.0 66.0 $ib_nc_y
wire metal4 0.5 66.0 $ib_nc_y 28.3 $ib_nc_y
via 1 4 28.3 $ib_nc_y

puts "core: power-down of the NC cell"

# complement of pd and the pbias pull-up, beside the main NC source
mos xminv_n sky130_fd_pr__nfet_01v8 1 0.15 1 -7.5 40.0 "" "" {bottom} -9.1
mos xminv_p sky130_fd_pr__pfet_01v8_hvt 1 0.15 1 -7.5 44.5 "" "" {bottom} -9.1
mos xmpd_pbias sky130_fd_pr__pfet_01v8_hvt 1 0.15 1 -4.0 44.5 "" "" {bottom} -5.6
foreach {x y device} {-7.5 40.0 nfet  -7.5 44.5 pfet  -4.0 44.5 pfet} {
    set pad_y [gatey $device 1 $y top]
    rect metal1 [expr {$x - 0.3}] [expr {$pad_y - 0.115}] [expr {$x + 0.3}] [expr {$pad_y + 0.17}]
}

# pd to both gates and out to the pd trunk
wire metal1 0.3 -9.1 [gatey nfet 1 40.0 bottom] -9.1 [gatey pfet 1 44.5 bottom]
via 1 3 -9.1 41.5
wire metal3 0.4 -9.1 41.5 -23.0 41.5
via 3 4 -23.0 41.5

# awake from both drains to the pull-up's gate
via 1 2 -7.26 40.3
via 1 2 -7.26 44.2
wire metal2 0.3 -7.26 40.3 -7.26 44.2
via 1 2 -5.6 [gatey pfet 1 44.5 bottom]
wire metal2 0.3 -5.6 [gatey pfet 1 44.5 bottom] -7.26 [gatey pfet 1 44.5 bottom]

# inverter source and ring to the vss rail
via 1 2 -7.74 39.7
via 1 2 -7.74 [ringy nfet 1 40.0 bottom]
wire metal2 0.3 -7.74 39.7 -7.74 $vss_inverter
via 1 2 -7.74 $vss_inverter

# PMOS sources and wells to the vdd rail
via 1 2 -7.74 44.8
via 1 2 -4.24 44.8
wire metal2 0.3 -4.24 44.8 -9.4 44.8
foreach x {-7.74 -4.24} {
    via 1 2 $x [ringy pfet 1 44.5 top]
    wire metal2 0.3 $x 44.8 $x [ringy pfet 1 44.5 top]
}
via 2 3 -9.4 44.8
wire metal3 0.4 -9.4 44.8 -9.4 $vdd_rail
via 1 3 -9.4 $vdd_rail

# pull-up drain to pbias
via 1 3 -3.76 44.2
wire metal3 0.4 -3.76 44.2 -3.76 46.4
via 3 4 -3.76 46.4
wire metal4 0.4 -3.76 46.4 -3.76 $pbias_y

# reference to vss at the pin
mos xmpd_ref sky130_fd_pr__nfet_01v8 1 0.15 1 -6.2 12.0 "" "" {bottom} -7.6
set pad_y [gatey nfet 1 12.0 top]
rect metal1 -6.5 [expr {$pad_y - 0.115}] -5.9 [expr {$pad_y + 0.17}]
wire metal1 0.23 -6.6 $ib_nc_y 0.4 $ib_nc_y
via 1 2 -6.44 12.3
wire metal2 0.3 -6.44 12.3 -6.44 $ib_nc_y
via 1 2 -6.44 $ib_nc_y
via 1 2 -5.96 11.7
wire metal2 0.3 -5.96 11.7 -5.96 $vss_tail
via 1 2 -5.96 $vss_tail
via 1 2 -5.96 [ringy nfet 1 12.0 bottom]
via 1 3 -7.6 [gatey nfet 1 12.0 bottom]
wire metal3 0.4 -7.6 [gatey nfet 1 12.0 bottom] -23.0 [gatey nfet 1 12.0 bottom]
via 3 4 -23.0 [gatey nfet 1 12.0 bottom]
wire metal4 0.4 -23.0 [gatey nfet 1 12.0 bottom] -23.0 90.0
via 2 4 -23.0 90.0

# ports
port in metal3 10.0 $in_y
port inr metal3 22.0 $inr_y
port fb metal1 $rf_x(xrfa1) $rf_low
port fbr metal1 $rf_x(xrfb1) $rf_low
port out metal3 16.0 57.0
port outr metal3 16.0 55.0
port vdd metal4 -23.0 96.0
port servo metal4 35.0 98.5
port control metal4 33.0 98.5
port gain_lo metal3 16.0 88.0
port pd metal2 16.0 90.0
port vss metal1 16.0 5.615
port ib_nc metal1 16.0 $ib_nc_y

puts "core: writing $output"
gds write $output
quit -noprompt
