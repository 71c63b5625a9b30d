# Layout geometry helpers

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
        right {
            rect mcon [expr {$x + $ring_x}] [expr {$y - $ring_y}] [expr {$x + $outer_x}] [expr {$y + $ring_y}]
            rect m1 [expr {$x + $ring_x - 0.06}] [expr {$y - $outer_y}] [expr {$x + $outer_x + 0.06}] [expr {$y + $outer_y}]
            return [expr {$x + $ring_x + 0.085}]
        }
    }
}
