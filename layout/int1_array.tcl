# First integrator capacitor array

# Sizes
set cell int1_array
set unit_size 11
set switch_width 16
set equaliser_width 4
set nmos_length 0.15
set pmos_length 0.35

# Unit arrangement, bottom row first
# P is a C_int1 unit on VGP, N one on VGN, A and B the DAC1 units. N is P
# turned half a turn about the array centre, as B is A, so the two sides also
# see the same second-order gradients. Both centroids fall exactly on the
# centre. A and B sit in columns that hold one other net only, because each
# column routes at most two nets on either plate. Of the two vertical flips of
# this pattern, this one matches the extracted coupling between each side's
# top and bottom plates within 0.2 fF.
set arrangement {
    {N P N P P N N}
    {N P P N P N P}
    {P A N P P N P}
    {N P N N P B N}
    {N P N P N N P}
    {P P N N P N P}
}
array set unit_prefix {P xcip N xcin A xca B xcb}
array set unit_top {P VGP N VGN A topa B topb}
array set unit_bottom {P OUTN N OUTP A VR B VRB}

# Unit pitch and routing offsets
set unit_pitch_x [expr {$unit_size + 4.0}]
set unit_pitch_y [expr {$unit_size + 2.0}]
set bus_pitch 1.0
set top_bus_pitch 2.3
set shield_offset 1.15

# Geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

proc via3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.38
    square via3 $x $y 0.32
}

proc via4 {x y} {
    square m4 $x $y 1.3
    square m5 $x $y 1.6
    square via4 $x $y 1.18
}


# Draw a one-finger MOS with its guard ring and return the routing points
# The gate is joined by bars at both ends and a link inside the ring on each
# side named in links. Both stripes are strapped near the end given by the
# sign in toward, out to the verticals at left_x and right_x. The stripe named
# in inner is strapped 0.6 um further in, because on a short NMOS the two via
# pads cannot sit side by side.
proc mos {instance device polarity w l x y links toward left_x right_x inner} {
    place $instance $device $x $y w $w l $l nf 1 guard 1
    set pitch [finger_pitch $l 1]
    set half_w [expr {$w / 2.0}]
    set last [expr {$pitch / 2.0}]
    set ring_x [expr {$last + 0.485}]
    set ring_y [expr {$half_w + ($polarity eq "n" ? 0.7 : 0.745)}]
    set pad_low [expr {$half_w + ($polarity eq "n" ? 0.16 : 0.205)}]
    set pad_high [expr {$pad_low + 0.23}]

    # Join the gate
    set gate_xs {}
    foreach side $links {
        set sign [expr {$side eq "right" ? 1 : -1}]
        set link_in [expr {$sign * ($last + 0.3)}]
        set link_out [expr {$link_in + $sign * 0.23}]
        set gate_x [expr {$link_in + $sign * 0.16}]
        set bar_end [expr {-$sign * 0.15}]
        foreach end {1 -1} {
            rect m1 [expr {$x + $link_in}] [expr {$y + $end * $pad_low}] \
                [expr {$x + $bar_end}] [expr {$y + $end * $pad_high}]
        }
        rect m1 [expr {$x + $link_in}] [expr {$y - $pad_high}] [expr {$x + $link_out}] [expr {$y + $pad_high}]
        square m1 [expr {$x + $gate_x}] $y 0.32
        stack12 [expr {$x + $gate_x}] $y
        lappend gate_xs [expr {$x + $gate_x}]
    }

    # Strap the stripes
    set outer [expr {$half_w - 0.35}]
    set straps [dict create]
    foreach side {left right} stripe_x [list [expr {-$last}] $last] via_x [list $left_x $right_x] {
        set offset [expr {$side eq $inner ? $outer - 0.6 : $outer}]
        set strap_y [expr {$y + $toward * $offset}]
        via1 [expr {$x + $stripe_x}] $strap_y
        rect m2 [expr {$x + min($stripe_x - 0.16, $via_x - 0.185)}] [expr {$strap_y - 0.2}] \
            [expr {$x + max($stripe_x + 0.16, $via_x + 0.185)}] [expr {$strap_y + 0.2}]
        via2 [expr {$x + $via_x}] $strap_y
        dict set straps $side $strap_y
    }

    return [dict create gate_xs $gate_xs straps $straps ring_x $ring_x ring_y $ring_y]
}

cellname create $cell
load $cell
snap internal

# Unit geometry from the kit generator
set plate_half_x [expr {($unit_size + 1.86) / 2.0}]
set plate_half_y [expr {$unit_size / 2.0 + 0.2}]
set top_left [expr {-$plate_half_x + 0.395}]
set top_right [expr {-$plate_half_x + 0.005 + $unit_size}]
set top_half_y [expr {$unit_size / 2.0 - 0.195}]
set strip_left [expr {$plate_half_x - 0.5}]
set columns [llength [lindex $arrangement 0]]
set rows [llength $arrangement]

proc unit_x {column} {
    global unit_pitch_x
    return [expr {$column * $unit_pitch_x}]
}

proc unit_y {row} {
    global unit_pitch_y
    return [expr {$row * $unit_pitch_y}]
}

# Place the units
foreach name {P N A B} {set count($name) 0}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set name [lindex $arrangement $row $column]
        set instance $unit_prefix($name)
        if {$name in {P N}} {
            incr count($name)
            append instance $count($name)
        }
        place $instance sky130_fd_pr__cap_mim_m3_1 [unit_x $column] [unit_y $row] w $unit_size l $unit_size
        set unit($column,$row) $name
    }
}

# Place the dummy ring with every top plate on its own bottom plate
set dummy 0
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {[info exists unit($column,$row)]} continue
        set x [unit_x $column]
        set y [unit_y $row]
        place xdummy[incr dummy] sky130_fd_pr__cap_mim_m3_1 $x $y w $unit_size l $unit_size
        rect m4 [expr {$x + $top_right - 0.5}] [expr {$y - $top_half_y}] [expr {$x + $strip_left + 0.2}] [expr {$y + $top_half_y}]
    }
}

# List a column's nets on one plate, the net with most units first
proc column_nets {column plate} {
    global rows unit
    upvar #0 $plate net_of
    set nets [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        dict lappend nets $net_of($unit($column,$row)) $row
    }
    if {[dict size $nets] > 2} {
        error "column $column has more than two nets on one plate"
    }
    set ranked {}
    dict for {net net_rows} $nets {
        lappend ranked [list $net $net_rows]
    }
    return [lsort -decreasing -command {apply {{a b} {
        expr {[llength [lindex $a 1]] - [llength [lindex $b 1]]}
    }}} $ranked]
}

# Routing levels below the array
set array_bottom [expr {[unit_y -1] - $plate_half_y}]
set bottom_bus_y(OUTN) [expr {$array_bottom - 1.5}]
set bottom_bus_y(OUTP) [expr {$array_bottom - 1.5 - $bus_pitch}]
set port_y [expr {$array_bottom - 2.5 - $bus_pitch}]
set top_bus_y(VGP) [expr {$port_y - 2.5}]
set top_bus_y(VGN) [expr {$top_bus_y(VGP) - $top_bus_pitch}]
set top_bus_y(topa) [expr {$top_bus_y(VGN) - $top_bus_pitch}]
set top_bus_y(topb) [expr {$top_bus_y(topa) - $top_bus_pitch}]
set bus_taps [dict create]

# Route the bottom plates down the channels
# The channel right of each column carries the column's majority bottom net
# on metal 3 and the other one on metal 4, which reaches the kit's own
# bottom-plate strip, so the two stubs never cross on one layer.
set m3_offset [expr {$plate_half_x + 0.62}]
set m4_offset [expr {$plate_half_x + 1.45}]
set stub_half [expr {$unit_size / 4.0}]
for {set column 0} {$column < $columns} {incr column} {
    set ranked [column_nets $column unit_bottom]
    set layer m3
    foreach entry $ranked {
        lassign $entry net net_rows
        set x [expr {[unit_x $column] + ($layer eq "m3" ? $m3_offset : $m4_offset)}]
        set top_row [tcl::mathfunc::max {*}$net_rows]
        foreach row $net_rows {
            set y [unit_y $row]
            if {$layer eq "m3"} {
                rect m3 [expr {[unit_x $column] + $plate_half_x - 0.1}] [expr {$y - $stub_half}] [expr {$x + 0.2}] [expr {$y + $stub_half}]
            } else {
                rect m4 [expr {[unit_x $column] + $strip_left}] [expr {$y - $stub_half}] [expr {$x + 0.2}] [expr {$y + $stub_half}]
            }
        }
        if {[info exists bottom_bus_y($net)]} {
            set end_y $bottom_bus_y($net)
            route $layer 0.4 $x [expr {[unit_y $top_row] + $stub_half}] $x $end_y
            if {$layer eq "m4"} {via3 $x $end_y}
            via2 $x $end_y
            dict lappend bus_taps $net $x
        } else {
            route $layer 0.4 $x [expr {[unit_y $top_row] + $stub_half}] $x $port_y
            pin $net $layer [expr {$x - 0.2}] [expr {$port_y - 0.2}] [expr {$x + 0.2}] [expr {$port_y + 0.2}]
        }
        set layer m4
    }
}

# Draw the bottom-plate buses
foreach net {OUTN OUTP} {
    set xs [dict get $bus_taps $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    route m2 0.6 $left $bottom_bus_y($net) $right $bottom_bus_y($net)
    pin $net m2 $left [expr {$bottom_bus_y($net) - 0.3}] [expr {$left + 0.6}] [expr {$bottom_bus_y($net) + 0.3}]
}

# Route the top plates on metal 5
set top_taps [dict create]
set quarter [expr {($top_right - $top_left) / 4.0}]
set m5_offsets [list [expr {$top_left + $quarter}] [expr {$top_right - $quarter}]]
for {set column 0} {$column < $columns} {incr column} {
    set ranked [column_nets $column unit_top]
    set track 0
    foreach entry $ranked {
        lassign $entry net net_rows
        set x [expr {[unit_x $column] + [lindex $m5_offsets $track]}]
        foreach row $net_rows {
            via4 $x [unit_y $row]
        }
        set top_row [tcl::mathfunc::max {*}$net_rows]
        route m5 1.6 $x [expr {[unit_y $top_row] + 0.8}] $x [expr {$top_bus_y($net) - 0.8}]
        via4 $x $top_bus_y($net)
        dict lappend top_taps $net $x
        incr track
    }
}

# Steering and equaliser devices
# The block is mirrored about the equaliser, array A's switches on the left
# and B's on the right, and the P and N switches of each half are mirrored
# too, so every control line sees topa and topb alike. Plate and virtual
# ground wires leave downward into the shielded bus band and gate lines
# upward, so no control line runs next to a plate wire. The equaliser NMOS
# sits under its PMOS on the axis and takes its gate up on metal 4.
# Each column: name, polarity, gate, left net, right net, gate link side
set switch_columns {
    {ap n P VGN topa left}
    {an n N topa VGP right}
    {ap p PB VGN topa left}
    {an p NB topa VGP right}
    {}
    {bp p NB VGN topb left}
    {bn p PB topb VGP right}
    {bp n N VGN topb left}
    {bn n P topb VGP right}
}
array set mos_device {n sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8_lvt}
array set mos_length [list n $nmos_length p $pmos_length]
set column_pitch 3.2
set switch_vertical 0.9
set equaliser_vertical 1.4
set gate_nets {EQ P N PB NB EQB}

# Block levels
set band_top [expr {$top_bus_y(VGP) + $shield_offset + 0.2}]
set switch_y [expr {$band_top + 0.5 + $switch_width / 2.0 + 1.265}]
set neq_y [expr {$switch_y - $switch_width / 2.0 + $equaliser_width / 2.0}]
set peq_y [expr {$neq_y + $equaliser_width + 2.735}]
set jog_y [expr {$peq_y + $equaliser_width / 2.0 + 1.4}]
set vdd_y [expr {$switch_y + $switch_width / 2.0 + 1.9}]
set index 0
foreach net $gate_nets {
    set gate_bus_y($net) [expr {$vdd_y + 1.0 + $index * 0.9}]
    incr index
}
set switch_left [expr {[unit_x $columns] + $plate_half_x + 3.0}]
set switch_right [expr {$switch_left + ([llength $switch_columns] - 1) * $column_pitch}]
set shield_y [list [expr {$top_bus_y(VGP) + $shield_offset}]]
foreach net {VGP VGN topa topb} {
    lappend shield_y [expr {$top_bus_y($net) - $shield_offset}]
}
set gate_taps [dict create]
set drops {}

# Tie an NMOS ring down to the top shield
proc tie_to_shield {x ring_edge} {
    global shield_y
    set y [lindex $shield_y 0]
    route m1 0.3 $x $ring_edge $x $y
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# Tie a PMOS ring up to the supply rail
proc tie_to_rail {x ring_edge} {
    global vdd_y
    route m1 0.3 $x $ring_edge $x $vdd_y
    via1 $x $vdd_y
}

# Draw the transmission gates
set index 0
foreach column $switch_columns {
    set x [expr {$switch_left + $index * $column_pitch}]
    incr index
    if {$column eq ""} {
        set axis_x $x
        continue
    }
    lassign $column name polarity gate left_net right_net link
    set inner [expr {$polarity eq "n" ? $link : "none"}]
    set geometry [mos x$polarity$name $mos_device($polarity) $polarity $switch_width $mos_length($polarity) \
        $x $switch_y $link -1 -$switch_vertical $switch_vertical $inner]
    if {$polarity eq "n"} {
        tie_to_shield $x [ring_side $x $switch_y $geometry bottom]
    } else {
        tie_to_rail $x [ring_side $x $switch_y $geometry top]
    }
    foreach gate_x [dict get $geometry gate_xs] {
        dict lappend gate_taps $gate [list $gate_x $switch_y]
    }
    lappend drops [list [expr {$x - $switch_vertical}] $left_net [dict get $geometry straps left]]
    lappend drops [list [expr {$x + $switch_vertical}] $right_net [dict get $geometry straps right]]
}

# Draw the equaliser on the axis
set neq [mos xneq $mos_device(n) n $equaliser_width $nmos_length $axis_x $neq_y {left right} -1 \
    -$equaliser_vertical $equaliser_vertical right]
set peq [mos xpeq $mos_device(p) p $equaliser_width $pmos_length $axis_x $peq_y {left right} -1 \
    -$equaliser_vertical $equaliser_vertical none]
tie_to_shield $axis_x [ring_side $axis_x $neq_y $neq bottom]
tie_to_rail $axis_x [ring_side $axis_x $peq_y $peq top]
foreach gate_x [dict get $peq gate_xs] {
    dict lappend gate_taps EQB [list $gate_x $peq_y]
}
foreach gate_x [dict get $neq gate_xs] {
    set sign [expr {$gate_x > $axis_x ? 1 : -1}]
    set tap_x [expr {$axis_x + $sign * ($equaliser_vertical + 0.1)}]
    via3 $gate_x $neq_y
    route m4 0.3 $gate_x $neq_y $gate_x [expr {$jog_y + 0.15}]
    route m4 0.3 $gate_x $jog_y $tap_x $jog_y
    via3 $tap_x $jog_y
    dict lappend gate_taps EQ [list $tap_x $jog_y]
}
foreach side {left right} sign {-1 1} net {topa topb} {
    lappend drops [list [expr {$axis_x + $sign * $equaliser_vertical}] $net [dict get $peq straps $side]]
}

# Drop the plate and virtual-ground wires to their buses
foreach drop $drops {
    lassign $drop x net strap_y
    route m3 0.3 $x $strap_y $x $top_bus_y($net)
    via3 $x $top_bus_y($net)
    dict lappend top_taps $net $x
}

# Merge the PMOS wells around the equaliser NMOS
set ring_half [expr {$switch_width / 2.0 + 0.745 + 0.17 + 0.35}]
set well_half_x [expr {0.32 + 0.485 + 0.17 + 0.35}]
rect nwell [expr {$switch_left + 2 * $column_pitch - $well_half_x}] [expr {$switch_y - $ring_half}] \
    [expr {$axis_x - $column_pitch + $well_half_x}] [expr {$switch_y + $ring_half}]
rect nwell [expr {$axis_x + $column_pitch - $well_half_x}] [expr {$switch_y - $ring_half}] \
    [expr {$switch_right - 2 * $column_pitch + $well_half_x}] [expr {$switch_y + $ring_half}]
rect nwell [expr {$axis_x - $column_pitch}] [expr {$peq_y - $equaliser_width / 2.0 - 1.265}] \
    [expr {$axis_x + $column_pitch}] [expr {$switch_y + $ring_half}]

# Draw the gate buses
foreach net $gate_nets {
    set y $gate_bus_y($net)
    set xs {}
    foreach tap [dict get $gate_taps $net] {
        lassign $tap tap_x tap_y
        route m3 0.3 $tap_x $tap_y $tap_x $y
        via2 $tap_x $y
        lappend xs $tap_x
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    route m2 0.4 $left $y $right $y
    pin $net m2 [expr {$right - 0.4}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# Draw the supply rail
set rail_left [expr {$switch_left - 1.5}]
set rail_right [expr {$switch_right + 1.5}]
route m2 0.5 $rail_left $vdd_y $rail_right $vdd_y
pin VDD m2 $rail_left [expr {$vdd_y - 0.25}] [expr {$rail_left + 0.5}] [expr {$vdd_y + 0.25}]

# Tie the dummies to VSS
# A floating dummy is a node that only capacitors join, and ngspice finds no
# operating point for it. The ring is kept on metal 2 outside the plates,
# because the kit's KLayout deck checks metal 2 against the MIM layer too.
set ring_gap 0.6
set ring_left [expr {[unit_x -1] - $plate_half_x - $ring_gap}]
set ring_right [expr {[unit_x $columns] + $plate_half_x + $ring_gap}]
set ring_bottom [expr {$array_bottom - $ring_gap}]
set ring_top [expr {[unit_y $rows] + $plate_half_y + $ring_gap}]
foreach y [list $ring_bottom $ring_top] {
    route m2 0.4 [expr {$ring_left - 0.2}] $y [expr {$ring_right + 0.2}] $y
}
route m2 0.4 $ring_left [lindex $shield_y end] $ring_left $ring_top
route m2 0.4 $ring_right $ring_bottom $ring_right $ring_top
pin VSS m2 [expr {$ring_left - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$ring_left + 0.2}] [expr {$ring_bottom + 0.2}]

# Strap each dummy's plates out to the ring
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {[info exists unit($column,$row)]} continue
        set x [unit_x $column]
        set y [unit_y $row]
        if {$column < 0} {
            route m3 0.4 [expr {$x - $plate_half_x + 0.1}] $y $ring_left $y
            via2 $ring_left $y
        } elseif {$column == $columns} {
            route m3 0.4 [expr {$x + $plate_half_x - 0.1}] $y $ring_right $y
            via2 $ring_right $y
        } elseif {$row < 0} {
            route m3 0.4 $x [expr {$y - $plate_half_y + 0.1}] $x $ring_bottom
            via2 $x $ring_bottom
        } else {
            route m3 0.4 $x [expr {$y + $plate_half_y - 0.1}] $x $ring_top
            via2 $x $ring_top
        }
    }
}

# Draw the top-plate buses
# The topa and topb buses span the same stretch, so each plate sees the same
# length of shield.
set plate_xs [concat [dict get $top_taps topa] [dict get $top_taps topb]]
foreach net {VGP VGN topa topb} {
    set xs [dict get $top_taps $net]
    if {$net in {topa topb}} {
        set xs $plate_xs
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]
    route m4 1.3 $left $top_bus_y($net) $right $top_bus_y($net)
    if {$net in {VGP VGN}} {
        pin $net m4 $left [expr {$top_bus_y($net) - 0.65}] [expr {$left + 1.3}] [expr {$top_bus_y($net) + 0.65}]
    }
}

# Shield the buses from each other
# Grounded metal 4 runs between and around the four buses, so that topa and
# topb see the same neighbours whatever their lengths. The shields are tied at
# both ends, past the bus ends.
set shield_right [expr {$switch_right + $switch_vertical + 2.2}]
set shield_tie_x [expr {$shield_right - 0.3}]
foreach y $shield_y {
    route m4 0.4 [expr {$ring_left - 0.3}] $y $shield_right $y
    via2 $ring_left $y
    via3 $ring_left $y
    via3 $shield_tie_x $y
}
route m3 0.4 $shield_tie_x [lindex $shield_y 0] $shield_tie_x [lindex $shield_y end]

# Write the layout
select top cell
file mkdir build/layout
gds write build/layout/$cell.gds
puts "wrote build/layout/$cell.gds"
quit -noprompt
