# -----------------------------------------------------------------------------
# rnet.tcl  Kuijk core resistors and the scale pair Rp
# -----------------------------------------------------------------------------

# Lengths (um) and counts, as in resistors.py
set unit_length    46
set trim_length    9.85
set scale_length   202
set core_units     20
set ptat_units     2
set core_dummies   2
set scale_units    20
set scale_dummies  2

# Generator geometry of sky130_fd_pr__res_high_po_1p41 (um)
# x from a unit's centre, y from the end of its body at l/2
set unit_pitch   1.89
set ring_side    1.27
set ring_end     2.645
set pad_inner   -0.055
set pad_outer    2.05
set pad_width    1.31
set ring_metal   0.23

# Generator geometry of sky130_fd_pr__res_high_po_0p35 (um)
# Ring ends and pads lie along the body as on the 1p41.
set scale_pitch      0.83
set scale_side       0.74
set scale_pad_width  0.25

# Wiring (um)
set band_width   0.5
set band_margin  0.25
set via_size     0.32
set via_offset   0.3
set bus_offset   1.3
set bus_pitch    1.0
set stub_offset  2.55
set wrap_offset  1.5
set row_gap      1.0

# Substrate tap (um)
set tap_width    0.6
set tap_gap      1.0
set tap_inset    0.3
set contact      0.17
set li_width     0.34

# -----------------------------------------------------------------------------
# Row orders, left to right, as in resistors.py
# -----------------------------------------------------------------------------
set left {}
for {set index 0} {$index < $core_units} {incr index} {
    lappend left [expr {$index % 2 == 0 ? "r1" : "r2"}]
}
set dummies [lrepeat $core_dummies dummy]
set units [concat $dummies $left [lrepeat $ptat_units r3] [lreverse $left] $dummies]
set row [concat trimdummy r1trim r2trim $units r2trim r1trim trimdummy]

set length [dict create dummy $unit_length r1 $unit_length r2 $unit_length \
    r3 $unit_length trimdummy $trim_length r1trim $trim_length r2trim $trim_length]
set slot_length {}
foreach role $row {
    lappend slot_length [dict get $length $role]
}

set pattern {pa pb pb pa}
set scale_row [lrepeat $scale_dummies scaledummy]
for {set index 0} {$index < 2 * $scale_units} {incr index} {
    lappend scale_row [lindex $pattern [expr {$index % 4}]]
}
lappend scale_row {*}[lrepeat $scale_dummies scaledummy]

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc place {x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vertical run of a given width, from a via to a strap
proc column {layer x width y1 y2} {
    if {$y1 != $y2} {
        rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    }
}

# Level along a unit's body; side is 1 at the top and -1 at the bottom
proc level {slot side offset} {
    global unit_l
    return [expr {$side * ([lindex $unit_l $slot] / 2.0 + $offset)}]
}

# Band centres on a pad
proc outer_band {slot side} {
    global pad_outer band_margin band_width
    return [level $slot $side [expr {$pad_outer - $band_margin - $band_width / 2}]]
}

proc inner_band {slot side} {
    global pad_inner band_margin band_width
    return [level $slot $side [expr {$pad_inner + $band_margin + $band_width / 2}]]
}

load rnet
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Main row, one generator call for each run of equal length
# -----------------------------------------------------------------------------
# Neighbouring runs share the sides of their guard rings.
set x0 0.0
set slot 0
set run 0
while {$slot < [llength $row]} {
    set l [lindex $slot_length $slot]
    set count 0
    while {$slot + $count < [llength $row] &&
           [lindex $slot_length [expr {$slot + $count}]] == $l} {
        incr count
    }
    set y0 [expr {-$l / 2.0 - $ring_end}]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xrun[incr run] \
        l $l nx $count viagt 100 viagb 100
    for {set index 0} {$index < $count} {incr index} {
        lappend unit_x [expr {$x0 + $ring_side + $index * $unit_pitch}]
        lappend unit_l $l
    }
    set x0 [expr {$x0 + ($count - 1) * $unit_pitch + 2 * $ring_side}]
    incr slot $count
}
set row_width $x0
set unit_slot [lsearch -exact $row r1]
set ring_y [expr {$unit_length / 2.0 + $ring_end}]

# -----------------------------------------------------------------------------
# Series chains of the main row
# -----------------------------------------------------------------------------
set pieces(r1) [lsearch -all -regexp $row {^r1(trim)?$}]
set pieces(r2) [lsearch -all -regexp $row {^r2(trim)?$}]
set pieces(r3) [lsearch -all -exact $row r3]

# Side of the link after piece index, and of the chain's far end
proc link_side {name index} {
    global start
    return [expr {$index % 2 == 0 ? -$start($name) : $start($name)}]
}

proc end_side {name} {
    global pieces
    return [link_side $name [expr {[llength $pieces($name)] - 1}]]
}

# R1 and R2 start at the top. Their links across R3 must lie on one side,
# and R3 keeps both its ends on the other, clear of them.
set start(r1) 1
set start(r2) 1
foreach name {r1 r2} {
    set chain $pieces($name)
    for {set index 0} {$index < [llength $chain] - 1} {incr index} {
        if {[lindex $chain $index] < [lindex $pieces(r3) 0] &&
            [lindex $chain [expr {$index + 1}]] > [lindex $pieces(r3) end]} {
            set crossing($name) [link_side $name $index]
        }
    }
}
if {$crossing(r1) != $crossing(r2) || $ptat_units % 2 != 0} {
    error "rnet: R1 and R2 cross R3 on different sides, or R3 has an odd count"
}
set start(r3) [expr {-$crossing(r1)}]

# The buses to Rp run above the row, so every end must be at the top.
if {[end_side r1] != 1 || [end_side r2] != 1 || $start(r3) != 1 || [end_side r3] != 1} {
    error "rnet: a port of the main row ends at the bottom"
}

# R1 links on metal2 at the outer band
set chain $pieces(r1)
for {set index 0} {$index < [llength $chain] - 1} {incr index} {
    set side [link_side r1 $index]
    set strap [outer_band $unit_slot $side]
    set ends [lrange $chain $index [expr {$index + 1}]]
    foreach slot $ends {
        set x [lindex $unit_x $slot]
        set y [outer_band $slot $side]
        square via1 $x $y $via_size
        square metal2 $x $y $band_width
        column metal2 $x $band_width $y $strap
    }
    rect metal2 [lindex $unit_x [lindex $ends 0]] [expr {$strap - $band_width / 2}] \
        [lindex $unit_x [lindex $ends 1]] [expr {$strap + $band_width / 2}]
}

# R2 links on metal3 at the inner band
set chain $pieces(r2)
for {set index 0} {$index < [llength $chain] - 1} {incr index} {
    set side [link_side r2 $index]
    set strap [inner_band $unit_slot $side]
    set ends [lrange $chain $index [expr {$index + 1}]]
    foreach slot $ends {
        set x [lindex $unit_x $slot]
        set y [inner_band $slot $side]
        square via1 [expr {$x - $via_offset}] $y $via_size
        square via2 [expr {$x + $via_offset}] $y $via_size
        rect metal2 [expr {$x - $via_offset - $band_width / 2}] [expr {$y - $band_width / 2}] \
            [expr {$x + $via_offset + $band_width / 2}] [expr {$y + $band_width / 2}]
        square metal3 [expr {$x + $via_offset}] $y $band_width
        column metal3 [expr {$x + $via_offset}] $band_width $y $strap
    }
    rect metal3 [expr {[lindex $unit_x [lindex $ends 0]] + $via_offset}] [expr {$strap - $band_width / 2}] \
        [expr {[lindex $unit_x [lindex $ends 1]] + $via_offset}] [expr {$strap + $band_width / 2}]
}

# R3 links on metal1, pad to pad
set chain $pieces(r3)
for {set index 0} {$index < [llength $chain] - 1} {incr index} {
    set side [link_side r3 $index]
    set first [lindex $chain $index]
    rect metal1 [lindex $unit_x $first] [level $first $side $pad_inner] \
        [lindex $unit_x [lindex $chain [expr {$index + 1}]]] [level $first $side $pad_outer]
}

# -----------------------------------------------------------------------------
# Scale row Rp
# -----------------------------------------------------------------------------
# The run is turned a quarter and laid under the main row, so the cell is
# about one Rp unit wide instead of one Rp unit tall. Its right end faces
# the buses from A and B, which land on its outer band there. gencell
# leaves the run selected, and the turn keeps its boundary's lower-left
# corner at the box.
set scale_count  [llength $scale_row]
set scale_band   [expr {$pad_outer - $band_margin - $band_width / 2}]
set scale_inner  [expr {$pad_inner + $band_margin + $band_width / 2}]
set landing_x    [expr {$row_width + $wrap_offset}]
set scale_right  [expr {$landing_x - $scale_band + $ring_end}]
set scale_left   [expr {$scale_right - $scale_length - 2 * $ring_end}]
set scale_centre [expr {($scale_left + $scale_right) / 2.0}]
set scale_top    [expr {-$ring_y - $row_gap}]
set scale_bottom [expr {$scale_top - ($scale_count - 1) * $scale_pitch - 2 * $scale_side}]

box values ${scale_left}um ${scale_bottom}um ${scale_left}um ${scale_bottom}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xscale \
    l $scale_length nx $scale_count viagt 100 viagb 100
clockwise 90

# Level across the run and place along a unit; side is 1 at the right end
proc scale_y {slot} {
    global scale_top scale_side scale_pitch
    return [expr {$scale_top - $scale_side - $slot * $scale_pitch}]
}

proc scale_x {side offset} {
    global scale_centre scale_length
    return [expr {$scale_centre + $side * ($scale_length / 2.0 + $offset)}]
}

# Via from a pad up to metal2, with metal1 wide enough to hold it
proc scale_via {side slot} {
    global scale_band via_size band_width
    set x [scale_x $side $scale_band]
    set y [scale_y $slot]
    square metal1 $x $y $band_width
    square via1 $x $y $via_size
    square metal2 $x $y $band_width
}

# Both Rp start at the right end, so each run's links over the other
# resistor's pads lie on one end and its pad-to-pad links on the other.
set pieces(pa) [lsearch -all -exact $scale_row pa]
set pieces(pb) [lsearch -all -exact $scale_row pb]
set start(pa) 1
set start(pb) 1
foreach name {pa pb} {
    set chain $pieces($name)
    for {set index 0} {$index < [llength $chain] - 1} {incr index} {
        set side [link_side $name $index]
        lassign [lrange $chain $index [expr {$index + 1}]] first second
        if {$second - $first == 1} {
            rect metal1 [scale_x $side $pad_inner] [expr {[scale_y $first] + $scale_pad_width / 2}] \
                [scale_x $side $pad_outer] [expr {[scale_y $second] - $scale_pad_width / 2}]
        } else {
            scale_via $side $first
            scale_via $side $second
            set x [scale_x $side $scale_band]
            rect metal2 [expr {$x - $band_width / 2}] [scale_y $first] \
                [expr {$x + $band_width / 2}] [scale_y $second]
        }
    }
}

# Far ends and dummies to the ring
foreach name {pa pb} {
    lappend ties [list [lindex $pieces($name) end] [end_side $name]]
}
foreach slot [lsearch -all -exact $scale_row scaledummy] {
    lappend ties [list $slot 1] [list $slot -1]
}
foreach tie $ties {
    lassign $tie slot side
    set y [scale_y $slot]
    rect metal1 [scale_x $side $pad_inner] [expr {$y - $scale_pad_width / 2}] \
        [scale_x $side $ring_end] [expr {$y + $scale_pad_width / 2}]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set tap_left [expr {-$tap_gap - $tap_width}]
set stub_y   [expr {$ring_y + $stub_offset}]

# Every terminal leaves its pad on a metal2 stub past the ring. The first
# place of each port carries its label, so B is labelled at R3's top.
set terminals [list \
    VBG [list [lindex $pieces(r1) 0] $start(r1) [lindex $pieces(r2) 0] $start(r2)] \
    A   [list [lindex $pieces(r1) end] [end_side r1]] \
    B   [list [lindex $pieces(r3) 0] $start(r3) [lindex $pieces(r2) end] [end_side r2]] \
    EB  [list [lindex $pieces(r3) end] [end_side r3]]]
foreach {name places} $terminals {
    foreach {slot side} $places {
        set x [lindex $unit_x $slot]
        set y [outer_band $slot $side]
        square via1 $x $y $via_size
        rect metal2 [expr {$x - $band_width / 2}] [expr {$y - $side * $band_width / 2}] \
            [expr {$x + $band_width / 2}] $stub_y
        dict lappend stubs $name $x
    }
    dict set label_at $name [list metal2 [lindex [dict get $stubs $name] 0] \
        [expr {$stub_y - $band_width / 2}]]
}

# VBG joins the first pieces of R1 and R2 on metal2
lassign [dict get $stubs VBG] first second
rect metal2 $first [expr {$stub_y - $band_width}] $second $stub_y

# A and B run on metal3 past the row's right end and down to the first
# pieces of Rp. B's bus lies above A's and outside it, so neither crosses.
set bus(A) [expr {$ring_y + $bus_offset}]
set bus(B) [expr {$bus(A) + $bus_pitch}]
set drop(A) $landing_x
set drop(B) [expr {$landing_x + $bus_pitch}]
set landing(A) [lindex $pieces(pa) 0]
set landing(B) [lindex $pieces(pb) 0]
if {$landing(A) > $landing(B)} {
    error "rnet: Rp of B starts above Rp of A, so the buses would cross"
}
foreach name {A B} {
    set y [scale_y $landing($name)]
    foreach x [dict get $stubs $name] {
        square via2 $x $bus($name) $via_size
    }
    rect metal3 [expr {[lindex [dict get $stubs $name] 0] - $band_width / 2}] \
        [expr {$bus($name) - $band_width / 2}] \
        [expr {$drop($name) + $band_width / 2}] [expr {$bus($name) + $band_width / 2}]
    column metal3 $drop($name) $band_width [expr {$bus($name) + $band_width / 2}] \
        [expr {$y - $band_width / 2}]
    if {$drop($name) != $landing_x} {
        rect metal3 $landing_x [expr {$y - $band_width / 2}] $drop($name) [expr {$y + $band_width / 2}]
    }
    square metal3 $landing_x $y $band_width
    square via2 $landing_x $y $via_size
    set inner [scale_x 1 $scale_inner]
    rect metal2 $inner [expr {$y - $band_width / 2}] [expr {$landing_x + $band_width / 2}] \
        [expr {$y + $band_width / 2}]
    square via1 $inner $y $via_size
    square metal1 $inner $y $band_width
}

# -----------------------------------------------------------------------------
# VSS: guard rings, dummies and a substrate tap
# -----------------------------------------------------------------------------
foreach side {1 -1} {
    set right [expr {$side > 0 ? $row_width : $scale_right + $ring_metal / 2}]
    rect metal1 $tap_left [expr {$side * $ring_y - $ring_metal / 2}] \
        $right [expr {$side * $ring_y + $ring_metal / 2}]
    foreach slot [lsearch -all -regexp $row {dummy$}] {
        set x [lindex $unit_x $slot]
        rect metal1 [expr {$x - $pad_width / 2}] [level $slot $side $pad_outer] \
            [expr {$x + $pad_width / 2}] [level $slot $side $ring_end]
    }
}

# Rp's ring joins the main row's at its right end
column metal1 $scale_right $ring_metal [expr {-$ring_y}] [expr {$scale_top - $scale_side}]

set tap_x [expr {$tap_left + $tap_width / 2}]
set tap_y [expr {$ring_y - 2 * $tap_inset}]
rect psubdiff $tap_left -$tap_y [expr {-$tap_gap}] $tap_y
rect psubdiffcont [expr {$tap_x - $contact / 2}] [expr {$tap_inset - $tap_y}] \
    [expr {$tap_x + $contact / 2}] [expr {$tap_y - $tap_inset}]
rect locali [expr {$tap_x - $li_width / 2}] -$tap_y [expr {$tap_x + $li_width / 2}] $tap_y
rect viali [expr {$tap_x - $contact / 2}] [expr {$tap_inset - $tap_y}] \
    [expr {$tap_x + $contact / 2}] [expr {$tap_y - $tap_inset}]
rect metal1 $tap_left -$ring_y [expr {-$tap_gap}] $ring_y
dict set label_at VSS [list metal1 $tap_x $ring_y]

# -----------------------------------------------------------------------------
# Labels in the schematic's port order
# -----------------------------------------------------------------------------
foreach name {VBG A B EB VSS} {
    lassign [dict get $label_at $name] layer x y
    place $x $y $x $y
    label $name c $layer
    port make
}

gds write build/gds/rnet.gds
quit -noprompt
