# First integrator input resistors and tester mux

# Sizes
set cell int1_rin
set segment_length 65
set segment_width 1.41
set segments 4
set dummies 1
set mux_width 60
set mux_fingers 6
set nmos_length 0.15
set pmos_length 0.35
set inverter_nmos_width 1
set inverter_pmos_width 2
set inverter_length 0.15

# Routing pitches
set track_pitch 0.9
set track_width 0.4
set riser_width 0.5

set chains {p n tp tn}
array set chain_start {p INP n INN tp VCM tn VCM}
array set chain_end {p rinpend n rinnend tp rtestpend tn rtestnend}
array set chain_node {p rinp n rinn tp rtestp tn rtestn}

if {$segments % 2 != 0} {
    error "segments must be even so that every chain ends below the row"
}

# Geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

# Draw a MOS with its guard ring and return the routing points
# A is every odd source/drain stripe, B every even one. The gate fingers are
# joined by bars at both ends and a link inside the ring, because the kit
# alternates the poly contacts of short multi-finger gates.
proc mos {instance device polarity w l nf x y link_side a_x b_x {strap_even 1}} {
    place $instance $device $x $y w $w l $l nf $nf guard 1
    set pitch [finger_pitch $l $nf]
    set half_w [expr {$w / 2.0}]
    set first [expr {-$nf * $pitch / 2.0}]
    set last [expr {-$first}]
    set ring_x [expr {$last + 0.485}]
    set ring_y [expr {$half_w + ($polarity eq "n" ? 0.7 : 0.745)}]
    set pad_low [expr {$half_w + ($polarity eq "n" ? 0.16 : 0.205)}]
    set pad_high [expr {$pad_low + 0.23}]

    # Join the gate
    if {$link_side eq "right"} {
        set link_in [expr {$last + 0.3}]
        set link_out [expr {$link_in + 0.23}]
        set gate_x [expr {$link_in + 0.16}]
        set bar_end [expr {$first + $pitch / 2.0 - 0.15}]
    } else {
        set link_in [expr {$first - 0.3}]
        set link_out [expr {$link_in - 0.23}]
        set gate_x [expr {$link_in - 0.16}]
        set bar_end [expr {$last - $pitch / 2.0 + 0.15}]
    }
    foreach sign {1 -1} {
        rect m1 [expr {$x + $link_in}] [expr {$y + $sign * $pad_low}] \
            [expr {$x + $bar_end}] [expr {$y + $sign * $pad_high}]
    }
    rect m1 [expr {$x + $link_in}] [expr {$y - $pad_high}] [expr {$x + $link_out}] [expr {$y + $pad_high}]
    square m1 [expr {$x + $gate_x}] $y 0.32
    stack12 [expr {$x + $gate_x}] $y

    # Strap the stripes
    set strap_y [expr {$half_w - 0.35}]
    if {$strap_y < 0} {set strap_y 0}
    set a_left {} ; set a_right {} ; set b_left {} ; set b_right {}
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$first + $i * $pitch}]
        if {$i % 2} {
            via1 [expr {$x + $sx}] [expr {$y + $strap_y}]
            if {$a_left eq ""} {set a_left $sx}
            set a_right $sx
        } elseif {$strap_even} {
            via1 [expr {$x + $sx}] [expr {$y - $strap_y}]
            if {$b_left eq ""} {set b_left $sx}
            set b_right $sx
        }
    }
    if {$nf > 1} {
        rect m2 [expr {$x + min($a_left - 0.16, $a_x - 0.185)}] [expr {$y + $strap_y - 0.2}] \
            [expr {$x + max($a_right + 0.16, $a_x + 0.185)}] [expr {$y + $strap_y + 0.2}]
        rect m2 [expr {$x + min($b_left - 0.16, $b_x - 0.185)}] [expr {$y - $strap_y - 0.2}] \
            [expr {$x + max($b_right + 0.16, $b_x + 0.185)}] [expr {$y - $strap_y + 0.2}]
    }

    return [dict create gate_x [expr {$x + $gate_x}] strap_y $strap_y \
        ring_x $ring_x ring_y $ring_y first $first pitch $pitch]
}

cellname create $cell
load $cell
snap internal

# Mux rows
set nmos_device sky130_fd_pr__nfet_01v8_lvt
set pmos_device sky130_fd_pr__pfet_01v8_lvt
set finger_width [expr {$mux_width / double($mux_fingers)}]
set nmos_last [expr {$mux_fingers * [finger_pitch $nmos_length $mux_fingers] / 2.0}]
set pmos_last [expr {$mux_fingers * [finger_pitch $pmos_length $mux_fingers] / 2.0}]
set pmos_well [expr {$pmos_last + 0.485 + 0.35}]
set column_pitch [expr {max(2 * ($pmos_last + 0.57), $nmos_last + $pmos_last + 1.62)}]
set nmos_y 0
set pmos_y [expr {-2 * ($finger_width / 2.0 + 0.745) - 3.7}]
set a_offset -0.72
set b_offset 0.48

# Each column is one transmission gate: path, resistor end, VG, NMOS gate, PMOS gate
set columns {
    {p rinpend VGP testb TEST}
    {tp rtestpend VGP TEST testb}
    {tn rtestnend VGN TEST testb}
    {n rinnend VGN testb TEST}
}

set gate_bus_y [dict create TEST [expr {$nmos_y - $finger_width / 2.0 - 2.2}] \
    testb [expr {$nmos_y - $finger_width / 2.0 - 3.2}]]
set gate_taps [dict create TEST {} testb {}]
set vg_taps [dict create VGP {} VGN {}]

# Draw the transmission gates
set column 0
foreach entry $columns {
    lassign $entry path end vg nmos_gate pmos_gate
    set x [expr {$column * $column_pitch}]
    set nmos [mos xmn$path $nmos_device n $finger_width $nmos_length $mux_fingers $x $nmos_y right $a_offset $b_offset]
    set pmos [mos xmp$path $pmos_device p $finger_width $pmos_length $mux_fingers $x $pmos_y left $a_offset $b_offset]
    set nmos_rail_y [ring_side $x $nmos_y $nmos top]
    set pmos_rail_y [ring_side $x $pmos_y $pmos bottom]
    foreach sign {-1 1} {
        via1 [expr {$x + $sign * ([dict get $nmos ring_x] - 0.3)}] $nmos_rail_y
        via1 [expr {$x + $sign * ([dict get $pmos ring_x] - 0.3)}] $pmos_rail_y
    }

    # Join the source/drain straps of the pair
    set a_x [expr {$x + $a_offset}]
    set b_x [expr {$x + $b_offset}]
    set nmos_strap [dict get $nmos strap_y]
    set pmos_strap [dict get $pmos strap_y]
    via2 $a_x [expr {$nmos_y + $nmos_strap}]
    via2 $a_x [expr {$pmos_y + $pmos_strap}]
    route m3 0.3 $a_x [expr {$pmos_y + $pmos_strap}] $a_x [expr {$nmos_y + $nmos_strap}]
    via2 $b_x [expr {$nmos_y - $nmos_strap}]
    via2 $b_x [expr {$pmos_y - $pmos_strap}]
    dict lappend vg_taps $vg [list $b_x [expr {$nmos_y - $nmos_strap}]]
    set end_tap($end) [list $a_x [expr {$nmos_y + $nmos_strap}]]

    # Take the gates to the buses
    dict lappend gate_taps $nmos_gate [list [dict get $nmos gate_x] $nmos_y]
    dict lappend gate_taps $pmos_gate [list [dict get $pmos gate_x] $pmos_y]
    incr column
}

# Merge the PMOS wells
set pmos_ring [dict get $pmos ring_y]
rect nwell [expr {-$pmos_well}] [expr {$pmos_y - $pmos_ring - 0.35}] \
    [expr {($column - 1) * $column_pitch + $pmos_well}] [expr {$pmos_y + $pmos_ring + 0.35}]

# Draw the test inverter
set inverter_well [expr {[finger_pitch $inverter_length 1] / 2.0 + 0.835}]
set inverter_x [expr {($column - 1) * $column_pitch + $pmos_well + 1.5 + $inverter_well}]
foreach {instance device polarity w y rail_y} [list \
        xmtestn sky130_fd_pr__nfet_01v8 n $inverter_nmos_width $nmos_y $nmos_rail_y \
        xmtestp sky130_fd_pr__pfet_01v8 p $inverter_pmos_width $pmos_y $pmos_rail_y] {
    set geometry [mos $instance $device $polarity $w $inverter_length 1 $inverter_x $y left 0 0 0]
    set first [dict get $geometry first]
    set ring_x [dict get $geometry ring_x]

    # Tie the source to the ring
    rect li [expr {$inverter_x - $ring_x - 0.17}] [expr {$y - 0.25}] [expr {$inverter_x + $first + 0.085}] [expr {$y + 0.25}]

    # Take the ring to the supply rail
    set side_x [ring_side $inverter_x $y $geometry right]
    rect m1 [expr {$side_x - 0.145}] $y [expr {$side_x + 0.145}] $rail_y
    via1 $side_x $rail_y

    set drain_x [expr {$inverter_x - $first}]
    set drain_y [expr {$y + [dict get $geometry strap_y]}]
    via2 $drain_x $drain_y
    dict lappend gate_taps testb [list $drain_x $drain_y]
    dict lappend gate_taps TEST [list [dict get $geometry gate_x] $y]
}
set right_edge [expr {$inverter_x + 2.0}]
set left_edge [expr {-$column_pitch / 2.0}]

# Draw the gate buses
dict for {net taps} [dict get $gate_taps] {
    set bus_y [dict get $gate_bus_y $net]
    set xs {}
    foreach tap $taps {
        lassign $tap tap_x tap_y
        route m3 0.3 $tap_x $tap_y $tap_x $bus_y
        via2 $tap_x $bus_y
        lappend xs $tap_x
    }
    route m2 0.4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $bus_y [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $bus_y
}
set test_x [expr {$left_edge + 0.5}]
set test_y [dict get $gate_bus_y TEST]
route m2 0.4 $test_x $test_y 0 $test_y
pin TEST m2 $test_x [expr {$test_y - 0.2}] [expr {$test_x + 0.4}] [expr {$test_y + 0.2}]

# Draw the VG buses
set vg_y [expr {$pmos_y - $finger_width / 2.0 - 2.3}]
dict for {net taps} [dict get $vg_taps] {
    set xs {}
    foreach tap $taps {
        lassign $tap tap_x tap_y
        route m3 0.3 $tap_x $tap_y $tap_x $vg_y
        via2 $tap_x $vg_y
        lappend xs $tap_x
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
    route m2 0.5 $left $vg_y $right $vg_y
    pin $net m2 [expr {($left + $right) / 2.0 - 0.2}] [expr {$vg_y - 0.25}] [expr {($left + $right) / 2.0 + 0.2}] [expr {$vg_y + 0.25}]
}

# Order the segments
set order {}
for {set k 0} {$k < $segments} {incr k} {
    if {$k % 2 == 0} {
        lappend order {*}$chains
    } else {
        lappend order {*}[lreverse $chains]
    }
}
foreach chain $chains {set positions($chain) {}}
set index $dummies
foreach chain $order {
    lappend positions($chain) $index
    incr index
}
set row_count [expr {$index + $dummies}]

# List the nodes on each end of the row
set nodes {}
foreach chain $chains {
    set chain_positions $positions($chain)
    for {set k 0} {$k < $segments - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? "top" : "bottom"}]
        lappend nodes [list $chain_node($chain)[expr {$k + 1}] $side \
            [lrange $chain_positions $k [expr {$k + 1}]] inner]
    }
    lappend nodes [list $chain_end($chain) bottom [lindex $chain_positions end] end]
}
set start_positions [dict create]
foreach chain $chains {
    dict lappend start_positions $chain_start($chain) [lindex $positions($chain) 0]
}
dict for {net start} $start_positions {
    lappend nodes [list $net bottom [lsort -integer $start] port]
}

# Assign tracks to the nodes whose segments are not neighbours
proc overlaps {spans low high} {
    foreach span $spans {
        lassign $span other_low other_high
        if {$low <= $other_high && $high >= $other_low} {
            return 1
        }
    }
    return 0
}

set levels(top) 0
set levels(bottom) 0
set routed {}
foreach node [lsort -command {apply {{a b} {
    expr {([lindex $a 2 end] - [lindex $a 2 0]) - ([lindex $b 2 end] - [lindex $b 2 0])}
}}} $nodes] {
    lassign $node net side spots kind
    set low [tcl::mathfunc::min {*}$spots]
    set high [tcl::mathfunc::max {*}$spots]
    set level -1
    if {$high - $low >= [llength $spots]} {
        set level 0
        while {[info exists busy($side,$level)] && [overlaps $busy($side,$level) $low $high]} {
            incr level
        }
        lappend busy($side,$level) [list $low $high]
        if {$level + 1 > $levels($side)} {set levels($side) [expr {$level + 1}]}
    }
    lappend routed [list $net $side $spots $kind $level]
}

# Resistor row placement
set segment_pitch [expr {$segment_width + 0.48}]
set half_length [expr {$segment_length / 2.0}]
set ring_gap [expr {$half_length + 2.73 + 0.8}]
set jog_base [expr {$nmos_rail_y + 1.3}]
set label_y [expr {$jog_base + [llength $columns] * $track_pitch + 0.6}]
set row_y [expr {$label_y + 1.4 + ($levels(bottom) - 1) * $track_pitch + $ring_gap}]
set row_x [expr {($column - 1) * $column_pitch / 2.0}]
set first_segment_x [expr {$row_x - ($row_count - 1) * $segment_pitch / 2.0}]
place xr sky130_fd_pr__res_high_po_1p41 $row_x $row_y \
    l $segment_length w $segment_width nx $row_count guard 1

proc segment_x {index} {
    global first_segment_x segment_pitch
    return [expr {$first_segment_x + $index * $segment_pitch}]
}

# Pad edges of the segment ends, inner then outer
set pad(top) [list [expr {$row_y + $half_length - 0.055}] [expr {$row_y + $half_length + 2.05}]]
set pad(bottom) [list [expr {$row_y - $half_length + 0.055}] [expr {$row_y - $half_length - 2.05}]]
set pad_middle(top) [expr {$row_y + $half_length + 1.0}]
set pad_middle(bottom) [expr {$row_y - $half_length - 1.0}]
set direction(top) 1
set direction(bottom) -1

# Route the segment ends
set end_index 0
foreach node $routed {
    lassign $node net side spots kind level
    set sign $direction($side)
    if {$level < 0} {
        rect m1 [expr {[segment_x [lindex $spots 0]] - 0.655}] [expr {$pad_middle($side) - 0.5}] \
            [expr {[segment_x [lindex $spots end]] + 0.655}] [expr {$pad_middle($side) + 0.5}]
    } else {
        set track_y [expr {$row_y + $sign * ($ring_gap + $level * $track_pitch)}]
        foreach spot $spots {
            set x [segment_x $spot]
            route m1 $riser_width $x [lindex $pad($side) 1] $x $track_y
            via1 $x $track_y
        }
        route m2 $track_width [expr {[segment_x [lindex $spots 0]] - 0.2}] $track_y \
            [expr {[segment_x [lindex $spots end]] + 0.2}] $track_y
    }
    set x [segment_x [lindex $spots 0]]
    switch $kind {
        port {
            route m1 $riser_width $x [lindex $pad($side) 1] $x $label_y
            pin $net m1 [expr {$x - 0.25}] [expr {$label_y - 0.25}] [expr {$x + 0.25}] [expr {$label_y + 0.25}]
        }
        end {
            lassign $end_tap($net) tap_x tap_y
            set jog_y [expr {$jog_base + $end_index * $track_pitch}]
            route m1 $riser_width $x [lindex $pad($side) 1] $x $jog_y
            via1 $x $jog_y
            route m2 $track_width $x $jog_y $tap_x $jog_y
            route m3 0.3 $tap_x $tap_y $tap_x $jog_y
            via2 $tap_x $jog_y
            incr end_index
        }
    }
}

# Tie the dummies and the row ring to VSS
set ring_inner_x [expr {($row_count - 1) * $segment_pitch / 2.0 + 1.185}]
set ring_inner_y [expr {$half_length + 2.56}]
set ring_outer_x [expr {$ring_inner_x + 0.17}]
foreach sign {-1 1} {
    set inner [expr {$row_x + $sign * $ring_inner_x}]
    set outer [expr {$row_x + $sign * $ring_outer_x}]
    rect mcon $inner [expr {$row_y - $ring_inner_y}] $outer [expr {$row_y + $ring_inner_y}]
    set dummy_edge [expr {$row_x + $sign * (($row_count - 1) * $segment_pitch / 2.0 - ($dummies - 1) * $segment_pitch + 0.655)}]
    rect m1 [expr {$outer + $sign * 0.06}] [lindex $pad(bottom) 1] $dummy_edge [lindex $pad(top) 1]
    rect m1 [expr {$outer + $sign * 0.06}] [expr {$row_y - $ring_inner_y}] [expr {$inner - $sign * 0.06}] [expr {$row_y + $ring_inner_y}]
    set tie_x [expr {($inner + $outer) / 2.0}]
    route m1 $riser_width $tie_x [expr {$row_y - $ring_inner_y}] $tie_x $nmos_rail_y
    via1 $tie_x $nmos_rail_y
    lappend rail_ends $tie_x
}

# Draw the supply rails
set rail_left [expr {min($left_edge, [lindex $rail_ends 0] - 0.3)}]
set rail_right [expr {max($right_edge, [lindex $rail_ends 1] + 0.3)}]
route m2 0.5 $rail_left $nmos_rail_y $rail_right $nmos_rail_y
route m2 0.5 $left_edge $pmos_rail_y $right_edge $pmos_rail_y
pin VSS m2 $left_edge [expr {$nmos_rail_y - 0.25}] [expr {$left_edge + 0.5}] [expr {$nmos_rail_y + 0.25}]
pin VDD m2 $left_edge [expr {$pmos_rail_y - 0.25}] [expr {$left_edge + 0.5}] [expr {$pmos_rail_y + 0.25}]

# Write the layout
select top cell
file mkdir build/layout
gds write build/layout/$cell.gds
puts "wrote build/layout/$cell.gds"
quit -noprompt
