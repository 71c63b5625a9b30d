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
set top_bus_pitch 2.0

# Geometry helpers
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y size} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.37
    square m3 $x $y 0.37
    square via2 $x $y 0.28
}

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

proc stack12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc route {layer width x1 y1 x2 y2} {
    foreach name {x1 y1 x2 y2} {set $name [on_grid [set $name]]}
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y2 + $half}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a kit device with its origin at x y
set device_cells [dict create]
proc place {instance device x y args} {
    global device_cells
    set key [list $device {*}$args]
    if {![dict exists $device_cells $key]} {
        dict set device_cells $key [magic::gencell_makecell sky130::$device {*}$args]
    }
    box 0 0 0 0
    getcell [dict get $device_cells $key] child 0 0 parent ${x}um ${y}um
    identify $instance
    select clear
}

# Source/drain stripe pitch of the kit's MOS generator
proc finger_pitch {l nf} {
    if {$nf > 1 && $l < 0.26} {
        return 0.48
    }
    return [expr {$l + 0.29}]
}

# Draw a MOS with its guard ring and return the routing points
# A is every odd source/drain stripe, B every even one. The gate fingers are
# joined by bars at both ends and a link inside the ring, because the kit
# alternates the poly contacts of short multi-finger gates.
proc mos {instance device polarity w l nf x y link_side a_x b_x} {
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
        } else {
            via1 [expr {$x + $sx}] [expr {$y - $strap_y}]
            if {$b_left eq ""} {set b_left $sx}
            set b_right $sx
        }
    }
    rect m2 [expr {$x + min($a_left - 0.16, $a_x - 0.185)}] [expr {$y + $strap_y - 0.2}] \
        [expr {$x + max($a_right + 0.16, $a_x + 0.185)}] [expr {$y + $strap_y + 0.2}]
    rect m2 [expr {$x + min($b_left - 0.16, $b_x - 0.185)}] [expr {$y - $strap_y - 0.2}] \
        [expr {$x + max($b_right + 0.16, $b_x + 0.185)}] [expr {$y - $strap_y + 0.2}]

    return [dict create gate_x [expr {$x + $gate_x}] strap_y $strap_y \
        ring_x $ring_x ring_y $ring_y first $first pitch $pitch]
}

# Tie a guard ring side to metal 1
proc ring_side {x y geometry side} {
    set ring_x [dict get $geometry ring_x]
    set ring_y [dict get $geometry ring_y]
    set outer_x [expr {$ring_x + 0.17}]
    set outer_y [expr {$ring_y + 0.17}]
    switch $side {
        top {
            rect mcon [expr {$x - $ring_x}] [expr {$y + $ring_y}] [expr {$x + $ring_x}] [expr {$y + $outer_y}]
            rect m1 [expr {$x - $outer_x}] [expr {$y + $ring_y - 0.06}] [expr {$x + $outer_x}] [expr {$y + $outer_y + 0.06}]
            return [expr {$y + $ring_y + 0.085}]
        }
        bottom {
            rect mcon [expr {$x - $ring_x}] [expr {$y - $outer_y}] [expr {$x + $ring_x}] [expr {$y - $ring_y}]
            rect m1 [expr {$x - $outer_x}] [expr {$y - $outer_y - 0.06}] [expr {$x + $outer_x}] [expr {$y - $ring_y + 0.06}]
            return [expr {$y - $ring_y - 0.085}]
        }
    }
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
# Each column is one transmission gate: name, A node, B node, NMOS gate, PMOS gate, width
set switches [list \
    [list ap topa VGN P PB $switch_width] \
    [list an topa VGP N NB $switch_width] \
    [list bn topb VGP P PB $switch_width] \
    [list bp topb VGN N NB $switch_width] \
    [list eq topa topb EQ EQB $equaliser_width]]
set switch_pitch 3.2
set a_offset -0.05
set b_offset 1.45
set gate_nets {P PB N NB EQ EQB}

set vss_y [expr {$top_bus_y(VGP) + 2.0}]
set nmos_y [expr {$vss_y + ($switch_width / 2.0 + 0.785)}]
set channel_bottom [expr {$nmos_y + $switch_width / 2.0 + 0.87 + 1.0}]
set index 0
foreach net $gate_nets {
    set gate_bus_y($net) [expr {$channel_bottom + $index * 0.9}]
    incr index
}
set pmos_y [expr {$channel_bottom + ([llength $gate_nets] - 1) * 0.9 + 1.2 + ($switch_width / 2.0 + 0.745 + 0.35)}]
set vdd_y [expr {$pmos_y + ($switch_width / 2.0 + 0.83)}]
set switch_left [expr {[unit_x $columns] + $plate_half_x + 3.0}]
set gate_taps [dict create]

# Draw the transmission gates
set index 0
foreach entry $switches {
    lassign $entry name a_net b_net nmos_gate pmos_gate width
    set x [expr {$switch_left + $index * $switch_pitch}]
    set nmos [mos xn$name sky130_fd_pr__nfet_01v8_lvt n $width $nmos_length 1 $x $nmos_y right $a_offset $b_offset]
    set pmos [mos xp$name sky130_fd_pr__pfet_01v8_lvt p $width $pmos_length 1 $x $pmos_y left $a_offset $b_offset]

    # Tie the rings to the rails
    set tie_x [expr {$x - 0.45}]
    set nmos_ring [ring_side $x $nmos_y $nmos bottom]
    set pmos_ring [ring_side $x $pmos_y $pmos top]
    route m1 0.3 $tie_x $nmos_ring $tie_x $vss_y
    route m1 0.3 $tie_x $pmos_ring $tie_x $vdd_y
    via1 $tie_x $vss_y
    via1 $tie_x $vdd_y

    # Join the pair and take it to the plate buses
    set a_x [expr {$x + $a_offset}]
    set b_x [expr {$x + $b_offset}]
    set nmos_strap [dict get $nmos strap_y]
    set pmos_strap [dict get $pmos strap_y]
    via2 $a_x [expr {$nmos_y + $nmos_strap}]
    via2 $a_x [expr {$pmos_y + $pmos_strap}]
    via2 $b_x [expr {$nmos_y - $nmos_strap}]
    via2 $b_x [expr {$pmos_y - $pmos_strap}]
    route m3 0.3 $a_x [expr {$pmos_y + $pmos_strap}] $a_x $top_bus_y($a_net)
    route m3 0.3 $b_x [expr {$pmos_y - $pmos_strap}] $b_x $top_bus_y($b_net)
    via3 $a_x $top_bus_y($a_net)
    via3 $b_x $top_bus_y($b_net)
    dict lappend top_taps $a_net $a_x
    dict lappend top_taps $b_net $b_x

    # Take the gates to the buses
    dict lappend gate_taps $nmos_gate [list [dict get $nmos gate_x] $nmos_y]
    dict lappend gate_taps $pmos_gate [list [dict get $pmos gate_x] $pmos_y]
    incr index
}
set switch_right [expr {$switch_left + ($index - 1) * $switch_pitch}]

# Merge the PMOS wells
set pmos_ring [expr {$switch_width / 2.0 + 0.745}]
rect nwell [expr {$switch_left - 1.2}] [expr {$pmos_y - $pmos_ring - 0.35}] \
    [expr {$switch_right + 1.2}] [expr {$pmos_y + $pmos_ring + 0.35}]

# Draw the gate buses
set bus_left [expr {$switch_left - 2.0}]
foreach net $gate_nets {
    set y $gate_bus_y($net)
    set xs {}
    foreach tap [dict get $gate_taps $net] {
        lassign $tap tap_x tap_y
        route m3 0.3 $tap_x $tap_y $tap_x $y
        via2 $tap_x $y
        lappend xs $tap_x
    }
    route m2 0.4 $bus_left $y [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y
    pin $net m2 $bus_left [expr {$y - 0.2}] [expr {$bus_left + 0.4}] [expr {$y + 0.2}]
}

# Draw the supply rails
set rail_right [expr {$switch_right + 2.0}]
route m2 0.5 $bus_left $vss_y $rail_right $vss_y
route m2 0.5 $bus_left $vdd_y $rail_right $vdd_y
pin VSS m2 $bus_left [expr {$vss_y - 0.25}] [expr {$bus_left + 0.5}] [expr {$vss_y + 0.25}]
pin VDD m2 $bus_left [expr {$vdd_y - 0.25}] [expr {$bus_left + 0.5}] [expr {$vdd_y + 0.25}]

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
route m2 0.4 $ring_left $ring_bottom $ring_left $ring_top
route m2 0.4 $ring_right [expr {$vss_y - 0.25}] $ring_right $ring_top
route m2 0.5 $ring_right $vss_y $bus_left $vss_y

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
foreach net {VGP VGN topa topb} {
    set xs [dict get $top_taps $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]
    route m4 1.3 $left $top_bus_y($net) $right $top_bus_y($net)
    if {$net in {VGP VGN}} {
        pin $net m4 $left [expr {$top_bus_y($net) - 0.65}] [expr {$left + 1.3}] [expr {$top_bus_y($net) + 0.65}]
    }
}

# Write the layout
select top cell
file mkdir build/layout
gds write build/layout/$cell.gds
puts "wrote build/layout/$cell.gds"
quit -noprompt
