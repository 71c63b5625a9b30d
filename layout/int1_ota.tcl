# First integrator OTA

set cell int1_ota
set out_dir build/layout
file delete -force $out_dir/$cell.gds

# Device sizes as in circuits/int1_ota.spice: model, total W, L, fingers
array set size {
    xmib  {pfet_01v8_lvt 8 2 1}
    xmit  {pfet_01v8_lvt 8 2 1}
    xmis  {pfet_01v8_lvt 8 2 1}
    xmic  {pfet_01v8_lvt 8 2 1}
    xmrp  {pfet_01v8 7.5 1.35 1}
    xmrpc {pfet_01v8_lvt 5 0.7 1}
    xmrq  {pfet_01v8_lvt 1.2 1 1}
    xmsp  {pfet_01v8 210 1.35 28}
    xmsn  {pfet_01v8 210 1.35 28}
    xmfp  {pfet_01v8 20 1.35 8}
    xmfn  {pfet_01v8 20 1.35 8}
    xmas  {pfet_01v8 20 1.35 8}
    xmac  {pfet_01v8 20 1.35 8}
    xmcp  {pfet_01v8_lvt 160 0.7 32}
    xmcn  {pfet_01v8_lvt 160 0.7 32}
    xmrt  {nfet_01v8 5 1 1}
    xmtp  {nfet_01v8 5 1 1}
    xmtc  {nfet_01v8 5 1 1}
    xmt   {nfet_01v8 160 1 32}
    xmat1 {nfet_01v8 20 1 4}
    xmat2 {nfet_01v8 20 1 4}
    xmrs  {nfet_01v8 6 2 1}
    xmrsc {nfet_01v8 1.5 0.5 1}
    xmrc  {nfet_01v8 0.5 1.5 1}
    xmkp  {nfet_01v8 96 2 16}
    xmkn  {nfet_01v8 96 2 16}
    xmnp  {nfet_01v8 24 0.5 16}
    xmnn  {nfet_01v8 24 0.5 16}
    xm1   {nfet_01v8_lvt 80 1 8}
    xm2   {nfet_01v8_lvt 80 1 8}
    xma1  {nfet_01v8_lvt 15 1 1}
    xma2  {nfet_01v8_lvt 15 1 1}
    xma3  {nfet_01v8_lvt 15 1 1}
    xma4  {nfet_01v8_lvt 15 1 1}
}

# Input pair split into parallel units, A for xm1 and B for xm2
set pair_units 4
set pair_pattern {A B B A B A A B}

# Floorplan in um
set edge 2.0
set rail_width 1.6
set rail_gap 1.2
set track_pitch 0.7
set track_margin 0.55
set well_margin 0.6
set well_gap 2.5

# Wire widths and the spacing checked between nets
set wire_width(m1) 0.3
set wire_width(m2) 0.38
set wire_width(m3) 0.4
set spacing(m1) 0.14
set spacing(m2) 0.14
set spacing(m3) 0.3

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc box_um {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

# Record every wire with its net. A short or a spacing error between two
# nets then stops the script with both names, instead of surfacing later as
# an LVS mismatch.
set shapes {}

# Return the first shape of another net that is too close, or nothing
proc conflict {net layer x1 y1 x2 y2} {
    global shapes spacing
    set space $spacing($layer)
    foreach other $shapes {
        lassign $other onet olayer ox1 oy1 ox2 oy2
        if {$olayer ne $layer || $onet eq $net} continue
        set gap_x [expr {max($ox1 - $x2, $x1 - $ox2)}]
        set gap_y [expr {max($oy1 - $y2, $y1 - $oy2)}]
        if {$gap_x < $space - 1e-6 && $gap_y < $space - 1e-6} {return $other}
    }
    return {}
}

proc shape {net layer x1 y1 x2 y2} {
    global shapes
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set other [conflict $net $layer $x1 $y1 $x2 $y2]
    if {$other ne {}} {
        error "$layer $net ($x1 $y1 $x2 $y2) too close to [lindex $other 0] ([lrange $other 2 end])"
    }
    lappend shapes [list $net $layer $x1 $y1 $x2 $y2]
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {net layer y x1 x2 {width {}}} {
    global wire_width
    if {$width eq {}} {set width $wire_width($layer)}
    set half [expr {$width / 2.0}]
    shape $net $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {net layer x y1 y2 {width {}}} {
    global wire_width
    if {$width eq {}} {set width $wire_width($layer)}
    set half [expr {$width / 2.0}]
    shape $net $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Magic draws a via as the cut with its metal overlap. The extra metal on
# two opposite sides gives the wider enclosure that the rules ask for on one
# axis.
proc via1 {net x y} {
    shape $net m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    shape $net m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    box_um [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
}

proc via2 {net x y} {
    shape $net m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    shape $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box_um [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint via2
}

proc label_port {name layer x y} {
    box_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# Each device is a kit generator cell with its own guard ring. The gate
# contacts sit on the channel side only, and the ring's rail side carries
# metal 1 so that it joins the rail.
array set device_cells {}

proc device_cell {model w l nf gate_side} {
    global cell device_cells
    set key "$model $w $l $nf $gate_side"
    if {[info exists device_cells($key)]} {return $device_cells($key)}
    if {$gate_side eq "top"} {
        set contacts {topc 1 botc 0 viagb 100 viagt 0}
    } else {
        set contacts {topc 0 botc 1 viagb 0 viagt 100}
    }
    set type sky130_fd_pr__$model
    set parameters [magic::gencell_defaults $type sky130 \
        [concat [list w $w l $l nf $nf guard 1 full_metal 1] $contacts]]
    set parameters [sky130::${type}_check $parameters]
    set name ${cell}_[string map {_01v8 {}} $model]_[array size device_cells]
    cellname create $name
    pushstack $name
    units internal
    sky130::${type}_draw $parameters
    property library sky130
    property gencell $type
    property parameters $parameters
    popstack
    set device_cells($key) $name
    return $name
}

# Bounding box of one layer inside a device cell, in um
proc layer_bbox {name layer} {
    pushstack $name
    box values -100000 -100000 100000 100000
    select area $layer
    set bbox [select bbox]
    select clear
    popstack
    return [lmap value $bbox {expr {$value * 0.005}}]
}

# A row is placed left to right with neighbouring guard rings sharing one
# wall. The rail side of every ring lies on the row's base line.
array set dev {}

proc device_master {name gate_side} {
    global size pair_units
    set parts [split $name .]
    lassign $size([lindex $parts 0]) model w_total l nf
    if {[llength $parts] > 1} {
        set nf [expr {$nf / $pair_units}]
        set w_total [expr {double($w_total) / $pair_units}]
    }
    set w [expr {double($w_total) / $nf}]
    set master [device_cell $model $w $l $nf $gate_side]
    lassign [cellname list property $master FIXED_BBOX] rx1 ry1 rx2 ry2
    return [list $master $model $w $l $nf [expr {($rx2 - $rx1) * 0.005}] [expr {($ry2 - $ry1) * 0.005}]]
}

proc row_size {devices gate_side} {
    set width 0
    set height 0
    foreach name $devices {
        lassign [device_master $name $gate_side] master model w l nf ring_x ring_y
        set width [expr {$width + $ring_x}]
        set height [expr {max($height, $ring_y)}]
    }
    return [list $width $height]
}

proc row {devices x_start base gate_side} {
    global dev
    set x $x_start
    set sign [expr {$gate_side eq "top" ? 1 : -1}]
    foreach name $devices {
        lassign [device_master $name $gate_side] master model w l nf ring_x ring_y
        set cx [on_grid [expr {$x + $ring_x / 2.0}]]
        set cy [on_grid [expr {$base + $sign * $ring_y / 2.0}]]
        box_um $cx $cy $cx $cy
        getcell $master child 0 0 parent ${cx}um ${cy}um
        identify [string map {. _} $name]

        set diff [layer_bbox $master [expr {[string match p* $model] ? "pdiff" : "ndiff"}]]
        set poly [layer_bbox $master pc]
        set pitch [expr {$l + 0.29}]
        set first [expr {$cx + [lindex $diff 0] + 0.145}]
        set dev($name,stubs) {}
        set dev($name,gates) {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend dev($name,stubs) [expr {$first + $k * $pitch}]
            if {$k < $nf} {lappend dev($name,gates) [expr {$first + ($k + 0.5) * $pitch}]}
        }
        set dev($name,bottom) [expr {$cy + [lindex $diff 1]}]
        set dev($name,top) [expr {$cy + [lindex $diff 3]}]
        set dev($name,gate_y) [expr {$cy + ([lindex $poly 1] + [lindex $poly 3]) / 2.0}]
        set dev($name,sign) $sign
        set dev($name,base) $base
        set dev($name,left) $x
        set dev($name,right) [expr {$x + $ring_x}]
        set dev($name,center) $cx
        set dev($name,w) $w
        set x [expr {$x + $ring_x}]
    }
    return $x
}

# Stub set a holds the even stubs (both ends), b the odd ones
proc stubs {name set} {
    global dev
    set picked {}
    set k 0
    foreach x $dev($name,stubs) {
        if {($set eq "a") == ($k % 2 == 0)} {lappend picked $x}
        incr k
    }
    return $picked
}

# Strap height, measured from the rail-side diffusion edge
proc strap_y {name depth} {
    global dev
    if {$dev($name,sign) > 0} {
        return [expr {$dev($name,bottom) + $depth}]
    }
    return [expr {$dev($name,top) - $depth}]
}

# Strap one stub set with via 1 on every stub, joined in metal 2
proc strap {name set net depth {x1 {}} {x2 {}}} {
    global dev
    set y [strap_y $name $depth]
    set xs [stubs $name $set]
    foreach x $xs {
        via1 $net $x $y
        shape $net m1 [expr {$x - 0.115}] $dev($name,bottom) [expr {$x + 0.115}] $dev($name,top)
    }
    if {$x1 eq {}} {set x1 [expr {[lindex $xs 0] - 0.19}]}
    if {$x2 eq {}} {set x2 [expr {[lindex $xs end] + 0.19}]}
    hwire $net m2 $y $x1 $x2
    set dev($name,$set,y) $y
    set dev($name,$set,net) $net
    return $y
}

# Join the poly contacts of a gate row in metal 1
proc gate_strip {name net {x1 {}} {x2 {}}} {
    global dev
    if {$x1 eq {}} {set x1 [expr {[lindex $dev($name,stubs) 0] - 0.115}]}
    if {$x2 eq {}} {set x2 [expr {[lindex $dev($name,stubs) end] + 0.115}]}
    hwire $net m1 $dev($name,gate_y) $x1 $x2 0.23
    set dev($name,gate,net) $net
}

# Run one gate strip across neighbours that share the gate net
proc shared_gate {names net} {
    global dev
    set first [lindex $names 0]
    set last [lindex $names end]
    gate_strip $first $net [expr {[lindex $dev($first,stubs) 0] - 0.115}] [expr {[lindex $dev($last,stubs) end] + 0.115}]
    foreach name $names {set dev($name,gate,net) $net}
}

# Tie every stub of the set to the rail in metal 2
proc rail_tie {name set} {
    global dev
    set y1 $dev($name,$set,y)
    set y2 $dev($name,base)
    foreach x [stubs $name $set] {
        vwire $dev($name,$set,net) m2 $x $y1 $y2
    }
}

# Join a strap to its own gate strip on one stub
proc diode {name set {index 0}} {
    global dev
    set x [lindex [stubs $name $set] $index]
    set net $dev($name,$set,net)
    vwire $net m2 $x $dev($name,$set,y) $dev($name,gate_y)
    via1 $net $x $dev($name,gate_y)
}

# Draw a rail in metal 1 and metal 2, which Magic stitches with a cut array
proc rail {net y1 y2 x1 x2} {
    shape $net m1 $x1 $y1 $x2 $y2
    shape $net m2 $x1 $y1 $x2 $y2
    box_um [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    paint via1
}

# Take a strap to a channel track in metal 3
proc drop {name set y {x {}}} {
    global dev
    set net $dev($name,$set,net)
    if {$x eq {}} {set x $dev($name,center)}
    vwire $net m3 $x $dev($name,$set,y) $y
    via2 $net $x $dev($name,$set,y)
    via2 $net $x $y
}

# Take a gate strip to a channel track in metal 1
proc gate_drop {name y {x {}}} {
    global dev
    set net $dev($name,gate,net)
    if {$x eq {}} {set x $dev($name,center)}
    vwire $net m1 $x $dev($name,gate_y) $y
    via1 $net $x $y
}

# Join two metal 2 shapes of one net in metal 3
proc jumper {net x y1 y2} {
    vwire $net m3 $x $y1 $y2
    via2 $net $x $y1
    via2 $net $x $y2
}

# Find the free metal 3 column nearest to a wanted one, between two limits
proc free_x {net x y1 y2 low high} {
    set bottom [expr {min($y1, $y2) - 0.2}]
    set top [expr {max($y1, $y2) + 0.2}]
    for {set step 0} {$step <= 400} {incr step} {
        foreach candidate [list [expr {$x + $step * 0.05}] [expr {$x - $step * 0.05}]] {
            if {$candidate < $low || $candidate > $high} continue
            set x1 [expr {$candidate - 0.2}]
            set x2 [expr {$candidate + 0.2}]
            if {[conflict $net m3 $x1 $bottom $x2 $top] ne {}} continue
            if {[conflict $net m2 $x1 [expr {$y1 - 0.19}] $x2 [expr {$y1 + 0.19}]] ne {}} continue
            if {[conflict $net m2 $x1 [expr {$y2 - 0.19}] $x2 [expr {$y2 + 0.19}]] ne {}} continue
            return $candidate
        }
    }
    error "no free metal 3 column for $net near $x"
}

# Draw a channel track in metal 2
proc track {net y x1 x2} {
    hwire $net m2 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
}

# Pick the gate centre or stub nearest to a point
proc nearest {values x} {
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value - $x) < abs($best - $x)} {set best $value}
    }
    return $best
}

# Inner strap depth, a quarter micron inside the gate-side diffusion edge
proc inner {name} {
    global dev
    return [expr {$dev($name,w) - 0.25}]
}

# Mirror a point about the cell's centre line
proc mirror {x} {
    global cell_width
    return [expr {$cell_width - $x}]
}

# Pick the gate centre at a fraction of a device's width
proc along {name fraction} {
    global dev
    set x [expr {$dev($name,left) + $fraction * ($dev($name,right) - $dev($name,left))}]
    return [nearest $dev($name,gates) $x]
}

# Start the layout
drc off
snap internal
units internal
cellname rename (UNNAMED) ${cell}_build
load ${cell}_build
puts "int1_ota: drawing devices"

# List the rows, bottom to top
set pair_row {}
array set pair_count {A 0 B 0}
foreach unit $pair_pattern {
    incr pair_count($unit)
    lappend pair_row [expr {$unit eq "A" ? "xm1" : "xm2"}].$pair_count($unit)
}
set row_n3 {xmat1 xmtp xmt xmrt xmtc xmat2}
set row_n2 [concat {xma1 xma2} $pair_row {xma4 xma3}]
set row_n1 {xmkn xmnn xmrs xmrsc xmrc xmnp xmkp}
set row_p3 {xmas xmit xmis xmib xmic xmac}
set row_p2 {xmfn xmcn xmrpc xmrq xmcp xmfp}
set row_p1 {xmsn xmrp xmsp}

# Size the rows
foreach {row_name gate_side} {n3 top n2 bottom n1 top p3 bottom p2 top p1 bottom} {
    lassign [row_size [set row_$row_name] $gate_side] width($row_name) height($row_name)
}
set cell_width [expr {2 * $edge + max($width(n3), $width(n2), $width(n1), $width(p3), $width(p2), $width(p1))}]

# Assign the channel tracks, counted from each channel's lower side
set tracks(c3) {bias cmtail sense_port vcm inn inp}
set tracks(c2) {sinkref ncasc tailref sense cmfb ib}
set tracks(c1) {cmfb pcasc ptoplow ptop fold}

proc channel_height {name {extra 0}} {
    global tracks track_pitch track_margin
    return [expr {2 * $track_margin + ([llength $tracks($name)] - 1) * $track_pitch + $extra}]
}

proc track_y {name key} {
    global tracks track_pitch track_margin channel_bottom
    return [expr {$channel_bottom($name) + $track_margin + [lsearch $tracks($name) $key] * $track_pitch}]
}

# Stack the rows, rails and channels
set base(n3) [expr {$rail_width - 0.115}]
set channel_bottom(c3) [expr {$base(n3) + $height(n3)}]
set base(n2) [expr {$channel_bottom(c3) + [channel_height c3] + $height(n2)}]
set base(n1) [expr {$base(n2) + $rail_gap}]
set channel_bottom(c2) [expr {$base(n1) + $height(n1)}]
set base(p3) [expr {$channel_bottom(c2) + [channel_height c2 $well_gap] + $height(p3)}]
set base(p2) [expr {$base(p3) + $rail_gap}]
set channel_bottom(c1) [expr {$base(p2) + $height(p2)}]
set base(p1) [expr {$channel_bottom(c1) + [channel_height c1] + $height(p1)}]
set cell_height [expr {$base(p1) - 0.115 + $rail_width}]

puts "int1_ota: placing rows"

# Centre each row
foreach {row_name gate_side} {n3 top n2 bottom n1 top p3 bottom p2 top p1 bottom} {
    set x_start [on_grid [expr {($cell_width - $width($row_name)) / 2.0}]]
    row [set row_$row_name] $x_start $base($row_name) $gate_side
}

# Draw the n-well and the rails
box_um 0 [expr {$base(p3) - $height(p3) - $well_margin}] $cell_width $cell_height
paint nwell
rail VSS 0 [expr {$base(n3) + 0.115}] 0 $cell_width
rail VSS [expr {$base(n2) - 0.115}] [expr {$base(n1) + 0.115}] 0 $cell_width
rail VDD [expr {$base(p3) - 0.115}] [expr {$base(p2) + 0.115}] 0 $cell_width
rail VDD [expr {$base(p1) - 0.115}] $cell_height 0 $cell_width

# Tie the two rails of each supply at both edges
foreach x [list 0.7 [expr {$cell_width - 0.7}]] {
    foreach {net y1 y2} [list VSS [expr {$base(n3) - 0.4}] [expr {$base(n2) + 0.4}] \
                             VDD [expr {$base(p3) + 0.4}] [expr {$base(p1) + 0.4}]] {
        vwire $net m3 $x $y1 $y2
        via2 $net $x [expr {$y1 + 0.2}]
        via2 $net $x [expr {$y2 - 0.2}]
    }
}

puts "int1_ota: strapping devices"

# Strap the tail and bias mirror row
foreach name $row_n3 {
    strap $name a VSS 0.35
    rail_tie $name a
}
strap xmat1 b cmtailp [inner xmat1]
strap xmtp b ptop [inner xmtp]
strap xmt b tail [inner xmt]
strap xmrt b tailref [inner xmrt]
strap xmtc b pcasc [inner xmtc]
strap xmat2 b cmtailn [inner xmat2]
shared_gate $row_n3 tailref
diode xmrt b

# Strap the input pair and the common-mode pairs. Each of the pair's nets
# has its own strap height across the whole pair, so that the interleaved
# units join without crossings.
set pair_left [expr {[lindex $dev([lindex $pair_row 0],stubs) 0] - 0.19}]
set pair_right [expr {[lindex $dev([lindex $pair_row end],stubs) end] + 0.19}]
set depth(tail) 0.5
set depth(foldn) 2.5
set depth(foldp) 3.5
foreach name $pair_row {
    set fold [expr {[string match xm1.* $name] ? "foldn" : "foldp"}]
    strap $name a tail $depth(tail) $pair_left $pair_right
    strap $name b $fold $depth($fold) $pair_left $pair_right
    gate_strip $name [expr {[string match xm1.* $name] ? "INP" : "INN"}]
}
strap xma1 a sense 0.35
strap xma1 b cmtailp 0.35 {} [expr {[lindex $dev(xma2,stubs) 0] + 0.19}]
strap xma2 a cmtailp 0.35
strap xma2 b cmfb 0.35
strap xma4 a cmfb 0.35
strap xma4 b cmtailn 0.35 {} [expr {[lindex $dev(xma3,stubs) 0] + 0.19}]
strap xma3 a cmtailn 0.35
strap xma3 b sense 0.35
gate_strip xma1 SENSEP
gate_strip xma2 VCM
gate_strip xma4 VCM
gate_strip xma3 SENSEN

# Strap the cascode and sink row
strap xmkn a VSS 0.35
rail_tie xmkn a
strap xmkn b sinkn [inner xmnn] {} [expr {[lindex [stubs xmnn b] 0] + 0.19}]
strap xmnn a OUTN 0.35
strap xmnn b sinkn [inner xmnn]
strap xmrs a VSS 0.35
rail_tie xmrs a
strap xmrs b sinklow 0.35 {} [expr {[lindex $dev(xmrsc,stubs) 0] + 0.19}]
strap xmrsc a sinklow 0.35
strap xmrsc b sinkref [inner xmrsc]
strap xmrc a VSS [expr {$dev(xmrc,w) / 2}]
rail_tie xmrc a
strap xmrc b ncasc [expr {$dev(xmrc,w) / 2}]
strap xmnp a OUTP 0.35
strap xmnp b sinkp [inner xmnp]
strap xmkp a VSS 0.35
rail_tie xmkp a
strap xmkp b sinkp [inner xmnp] [expr {[lindex [stubs xmnp b] end] - 0.19}]
shared_gate {xmkn xmrs xmkp} sinkref

# Join the short cascode gates in metal 2 under the sink gate strip
foreach name {xmnn xmrsc xmrc xmnp} {gate_strip $name ncasc}
set ncasc_y $dev(xmnn,gate_y)
hwire ncasc m2 $ncasc_y [expr {[lindex $dev(xmnn,gates) 0] - 0.18}] [expr {[lindex $dev(xmnp,gates) end] + 0.18}]
foreach name {xmnn xmnp} {
    for {set k 2} {$k < [llength $dev($name,gates)] - 2} {incr k 4} {
        via1 ncasc [lindex $dev($name,gates) $k] $ncasc_y
    }
}
via1 ncasc [lindex $dev(xmrsc,gates) 0] $ncasc_y
set x [lindex [stubs xmrc b] 0]
vwire ncasc m2 $x $dev(xmrc,b,y) $ncasc_y
via1 ncasc $x $dev(xmrc,gate_y)

# Strap the mirror and common-mode load row
strap xmas a VDD 0.35
rail_tie xmas a
strap xmas b sense [inner xmas]
diode xmas b
gate_strip xmas sense
foreach {name net} {xmit tailref xmis sinkref xmib IB xmic ncasc} {
    strap $name a VDD 0.35
    rail_tie $name a
    strap $name b $net [inner $name]
}
diode xmib b
shared_gate {xmit xmis xmib xmic} IB
strap xmac a VDD 0.35
rail_tie xmac a
strap xmac b cmfb [inner xmac]
diode xmac b
gate_strip xmac cmfb

# Strap the cascode, CMFB source and reference row
foreach {name fold} {xmfn foldn xmfp foldp} {
    strap $name a VDD 0.35
    rail_tie $name a
    strap $name b $fold [inner $name]
    gate_strip $name cmfb
}
strap xmcn b OUTN 0.35
strap xmcn a foldn [inner xmcn]
strap xmcp b OUTP 0.35
strap xmcp a foldp [inner xmcp]
strap xmrpc a ptoplow [inner xmrpc]
strap xmrpc b ptop [inner xmrpc]
strap xmrq a VDD 0.35
rail_tie xmrq a
strap xmrq b pcasc [inner xmrq]
diode xmrq b
shared_gate {xmcn xmrpc xmcp} pcasc
gate_strip xmrq pcasc
vwire pcasc m1 [lindex $dev(xmrq,gates) 0] $dev(xmrq,gate_y) $dev(xmcn,gate_y)

# Strap the top source row
foreach {name net} {xmsn foldn xmrp ptoplow xmsp foldp} {
    strap $name a VDD 0.35
    rail_tie $name a
    strap $name b $net [inner $name]
}
shared_gate $row_p1 ptop

puts "int1_ota: routing"

# Collect the columns that each channel track must reach
array set reach {}

proc connect {channel net x} {
    global reach
    lappend reach($channel,$net) $x
}

# Span of a device's stubs, where a jumper can land on its straps
proc span {name} {
    global dev
    return [list [lindex $dev($name,stubs) 0] [lindex $dev($name,stubs) end]]
}

# Take the single-finger bias drains to their channels
set y [track_y c3 bias]
foreach {net name} {ptop xmtp pcasc xmtc} {
    set x [lindex [stubs $name b] 0]
    drop $name b $y $x
    connect c3 $net $x
}
foreach {net name key} {sinkref xmrsc sinkref sinkref xmis sinkref ncasc xmic ncasc tailref xmit tailref} {
    set x [lindex [stubs $name b] 0]
    drop $name b [track_y c2 $key] $x
    connect c2 $net $x
}
foreach {name set key} {xmrpc a ptoplow xmrp b ptoplow xmrpc b ptop} {
    set x [lindex [stubs $name $set] 0]
    drop $name $set [track_y c1 $key] $x
    connect c1 $dev($name,$set,net) $x
}

# Take the CMFB pair drains up to their loads
foreach {name set} {xma1 a xma3 b xma2 b xma4 a} {
    set net $dev($name,$set,net)
    set x [lindex [stubs $name $set] 0]
    jumper $net $x $dev($name,$set,y) [track_y c2 $net]
    connect c2 $net $x
}

# Take the common-mode tails down to their current sources
set y [track_y c3 cmtail]
foreach {net pair mirror_device gate} {cmtailp xma1 xmat1 1 cmtailn xma4 xmat2 end-1} {
    set x_link $dev($pair,right)
    set x_mirror [lindex $dev($mirror_device,gates) $gate]
    drop $pair b $y $x_link
    drop $mirror_device b $y $x_mirror
    connect c3 $net $x_link
    connect c3 $net $x_mirror
}

# Drop the gates to their channels
foreach {name key} {xma1 sense_port xma3 sense_port xma2 vcm xma4 vcm} {
    gate_drop $name [track_y c3 $key]
    connect c3 $dev($name,gate,net) $dev($name,center)
}
foreach name $pair_row {
    set net $dev($name,gate,net)
    gate_drop $name [track_y c3 [string tolower $net]]
    connect c3 $net $dev($name,center)
}
set x [along xmkn 0.9]
gate_drop xmkn [track_y c2 sinkref] $x
connect c2 sinkref $x
foreach {name key} {xmas sense xmac cmfb xmib ib} {
    gate_drop $name [track_y c2 $key]
    connect c2 $dev($name,gate,net) $dev($name,center)
}
foreach name {xmfn xmfp} {
    gate_drop $name [track_y c1 cmfb]
    connect c1 cmfb $dev($name,center)
}
set x [lindex $dev(xmrq,gates) 0]
gate_drop xmcn [track_y c1 pcasc] $x
connect c1 pcasc $x
gate_drop xmrp [track_y c1 ptop]
connect c1 ptop $dev(xmrp,center)

# Drop the tail node straight down to the tail device
lassign [span xmt] low high
foreach {name next} $pair_row {
    set x [free_x tail [lindex $dev($name,gates) 1] $dev($name,a,y) $dev(xmt,b,y) $low $high]
    jumper tail $x $dev($name,a,y) $dev(xmt,b,y)
}

# Join the sink cascodes to the top cascodes
foreach {name top net} {xmnn xmcn OUTN xmnp xmcp OUTP} {
    set low [expr {max([lindex [span $name] 0], [lindex [span $top] 0])}]
    set high [expr {min([lindex [span $name] 1], [lindex [span $top] 1])}]
    set x [free_x $net [along $name 0.5] $dev($name,a,y) $dev($top,b,y) $low $high]
    jumper $net $x $dev($name,a,y) $dev($top,b,y)
    label_port $net m3 $x [expr {($dev($name,a,y) + $dev($top,b,y)) / 2.0}]
}

# Take the folding nodes from the pair up to the top channel
set y_fold [track_y c1 fold]
set pair_middle [expr {($pair_left + $pair_right) / 2.0}]
set fold_spine [expr {$pair_left + 0.25 * ($pair_right - $pair_left)}]
set x [free_x foldn $fold_spine $dev(xm1.1,b,y) $y_fold $pair_left [expr {$pair_middle - 0.5}]]
jumper foldn $x $dev(xm1.1,b,y) $y_fold
connect c1 foldn $x
set x [free_x foldp [mirror $fold_spine] $dev(xm2.1,b,y) $y_fold [expr {$pair_middle + 0.5}] $pair_right]
jumper foldp $x $dev(xm2.1,b,y) $y_fold
connect c1 foldp $x

# Collect each folding node on its half of the top channel
foreach {net sources cascode load} {foldn xmsn xmcn xmfn foldp xmsp xmcp xmfp} {
    set side [expr {$net eq "foldn" ? 1 : -1}]
    foreach {name set fractions} [list $sources b {0.2 0.5 0.8} $cascode a {0.25 0.6} $load b {0.5}] {
        lassign [span $name] low high
        foreach fraction $fractions {
            set wanted [along $name [expr {$side > 0 ? $fraction : 1 - $fraction}]]
            set x [free_x $net $wanted $dev($name,$set,y) $y_fold $low $high]
            drop $name $set $y_fold $x
            connect c1 $net $x
        }
    }
}

# Take the top-source and cascode bias down to the tail row's channel
foreach {net key name} {ptop ptop xmtp pcasc pcasc xmtc} {
    set y1 [track_y c3 bias]
    set y2 [track_y c1 $key]
    set x [free_x $net [lindex [stubs $name b] 0] $y1 $y2 $edge [mirror $edge]]
    jumper $net $x $y1 $y2
    connect c3 $net $x
    connect c1 $net $x
}

# Take the ncasc gate line up to its channel
lassign [list [lindex $dev(xmnn,gates) 0] [lindex $dev(xmnp,gates) end]] low high
set x [free_x ncasc $dev(xmrs,center) $ncasc_y [track_y c2 ncasc] $low $high]
jumper ncasc $x $ncasc_y [track_y c2 ncasc]
connect c2 ncasc $x

# Take the tail reference down to the tail row's gates
set y [track_y c2 tailref]
set x [free_x tailref [expr {$dev(xma1,left) - 1.4}] $dev(xmt,gate_y) $y $dev(xmat1,left) $dev(xmat2,right)]
jumper tailref $x $dev(xmt,gate_y) $y
via1 tailref $x $dev(xmt,gate_y)
connect c2 tailref $x

# Join the two CMFB tracks at both sides
foreach name {xmfn xmfp} {
    set y1 [track_y c1 cmfb]
    set y2 [track_y c2 cmfb]
    set wanted [lindex $dev($name,gates) [expr {$name eq "xmfn" ? 0 : "end"}]]
    set x [free_x cmfb $wanted $y1 $y2 $edge [mirror $edge]]
    jumper cmfb $x $y1 $y2
    connect c1 cmfb $x
    connect c2 cmfb $x
}

# Draw the channel tracks, with the input ports reaching the cell edges
set left_edge 0.3
set right_edge [mirror 0.3]
foreach net {SENSEP VCM INP} {connect c3 $net $left_edge}
foreach net {SENSEN INN} {connect c3 $net $right_edge}
connect c2 IB $right_edge
foreach {channel key nets} {
    c3 bias {ptop pcasc} c3 cmtail {cmtailp cmtailn} c3 sense_port {SENSEP SENSEN}
    c3 vcm VCM c3 inn INN c3 inp INP
    c2 sinkref sinkref c2 ncasc ncasc c2 tailref tailref c2 sense sense c2 cmfb cmfb c2 ib IB
    c1 cmfb cmfb c1 pcasc pcasc c1 ptoplow ptoplow c1 ptop ptop c1 fold {foldn foldp}
} {
    foreach net $nets {
        set xs [lsort -real $reach($channel,$net)]
        track $net [track_y $channel $key] [lindex $xs 0] [lindex $xs end]
    }
}

# Label the input ports near the cell edges
foreach {net channel key x} [list SENSEP c3 sense_port 1.5 VCM c3 vcm 1.5 INP c3 inp 1.5 \
                                 SENSEN c3 sense_port [mirror 1.5] INN c3 inn [mirror 1.5] IB c2 ib [mirror 1.5]] {
    label_port $net m2 $x [track_y $channel $key]
}

# Label the supplies
label_port VDD m2 1.5 [expr {$cell_height - 0.5}]
label_port VSS m2 1.5 0.5

# Flatten the device cells and write the layout. Neighbouring guard rings
# share a wall, and overlapping contacts from two cells would give two cut
# arrays that break the contact spacing rule.
puts "int1_ota: writing $out_dir/$cell.gds"
file mkdir $out_dir
select top cell
flatten $cell
load $cell
select top cell
gds write $out_dir/$cell.gds
puts "int1_ota: [format %.2f $cell_width] x [format %.2f $cell_height] um"
quit -noprompt
