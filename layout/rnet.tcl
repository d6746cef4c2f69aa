# -----------------------------------------------------------------------------
# rnet.tcl  Kuijk core resistors R1, R2 and R3 in one row
# -----------------------------------------------------------------------------

# Lengths (um) and counts, as in resistors.py
set unit_length  46
set trim_length  20
set core_units   19
set ptat_units   2
set core_dummies 2

# Generator geometry of sky130_fd_pr__res_high_po_1p41 (um)
# x from a unit's centre, y from the end of its body at l/2
set unit_pitch   1.89
set ring_side    1.27
set ring_end     2.645
set pad_inner   -0.055
set pad_outer    2.05
set pad_width    1.31
set ring_metal   0.23

# Wiring (um)
set band_width   0.5
set band_margin  0.25
set via_size     0.32
set via_offset   0.3
set bus_offset   1.3
set stub_offset  2.3
set wrap_offset  1.5

# Substrate tap (um)
set tap_width    0.6
set tap_gap      1.0
set tap_inset    0.3
set contact      0.17
set li_width     0.34

# -----------------------------------------------------------------------------
# Row order, left to right, as in resistors.py
# -----------------------------------------------------------------------------
set left {}
for {set index 0} {$index < $core_units} {incr index} {
    lappend left [expr {$index % 2 == 0 ? "r1" : "r2"}]
}
set right {}
foreach role [lreverse $left] {
    lappend right [expr {$role eq "r1" ? "r2" : "r1"}]
}
set dummies [lrepeat $core_dummies dummy]
set row [concat $dummies $left r2trim [lrepeat $ptat_units r3] r1trim $right $dummies]

set length [dict create dummy $unit_length r1 $unit_length r2 $unit_length \
    r3 $unit_length r1trim $trim_length r2trim $trim_length]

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

# Band centres on a pad; side is 1 at the top and -1 at the bottom
proc outer_band {slot side} {
    global unit_l pad_outer band_margin band_width
    set l [lindex $unit_l $slot]
    return [expr {$side * ($l / 2.0 + $pad_outer - $band_margin - $band_width / 2.0)}]
}

proc inner_band {slot side} {
    global unit_l pad_inner band_margin band_width
    set l [lindex $unit_l $slot]
    return [expr {$side * ($l / 2.0 + $pad_inner + $band_margin + $band_width / 2.0)}]
}

load rnet
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Units, one generator call for each run of equal length
# -----------------------------------------------------------------------------
# Neighbouring runs share the sides of their guard rings.
set x0 0.0
set slot 0
set run 0
while {$slot < [llength $row]} {
    set l [dict get $length [lindex $row $slot]]
    set count 0
    while {$slot + $count < [llength $row] &&
           [dict get $length [lindex $row [expr {$slot + $count}]]] == $l} {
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

# -----------------------------------------------------------------------------
# Series chains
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

# R1 and R2 start at the bottom. Their links across R3 must lie on one side,
# and R3 keeps both its ends on the other, clear of them.
set start(r1) -1
set start(r2) -1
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
    rect metal1 [lindex $unit_x [lindex $chain $index]] [expr {$side * ($unit_length / 2.0 + $pad_inner)}] \
        [lindex $unit_x [lindex $chain [expr {$index + 1}]]] [expr {$side * ($unit_length / 2.0 + $pad_outer)}]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set ring_y   [expr {$unit_length / 2.0 + $ring_end}]
set tap_left [expr {-$tap_gap - $tap_width}]
set wrap_x   [expr {$row_width + $wrap_offset}]

# VBG joins the first units of R1 and R2 on metal1
rect metal1 [lindex $unit_x [lindex $pieces(r1) 0]] [expr {-($unit_length / 2.0 + $pad_inner)}] \
    [lindex $unit_x [lindex $pieces(r2) 0]] [expr {-($unit_length / 2.0 + $pad_outer)}]

# Every terminal leaves its pad on a metal2 stub past the ring
set terminals [list \
    VBG [list [lindex $pieces(r1) 0] -1] \
    A   [list [lindex $pieces(r1) end] [end_side r1]] \
    B   [list [lindex $pieces(r2) end] [end_side r2] [lindex $pieces(r3) 0] $start(r3)] \
    EB  [list [lindex $pieces(r3) end] [end_side r3]]]
foreach {name places} $terminals {
    foreach {slot side} $places {
        set x [lindex $unit_x $slot]
        set y [outer_band $slot $side]
        set stub_y [expr {$side * ($ring_y + $stub_offset)}]
        square via1 $x $y $via_size
        rect metal2 [expr {$x - $band_width / 2}] [expr {$y - $side * $band_width / 2}] \
            [expr {$x + $band_width / 2}] $stub_y
        dict lappend stubs $name [list $x $stub_y $side]
    }
    lassign [lindex [dict get $stubs $name] 0] x stub_y side
    dict set label_at $name [list metal2 $x [expr {$stub_y - $side * $band_width / 2}]]
}

# B joins its two ends on metal3 buses round the right end of the row
set bus_ends {}
foreach stub [dict get $stubs B] {
    lassign $stub x stub_y side
    set bus_y [expr {$side * ($ring_y + $bus_offset)}]
    square via2 $x $bus_y $via_size
    rect metal3 [expr {$x - $band_width / 2}] [expr {$bus_y - $band_width / 2}] \
        [expr {$wrap_x + $band_width / 2}] [expr {$bus_y + $band_width / 2}]
    lappend bus_ends $bus_y
}
column metal3 $wrap_x $band_width [tcl::mathfunc::min {*}$bus_ends] [tcl::mathfunc::max {*}$bus_ends]
dict set label_at B [list metal3 $wrap_x [lindex $bus_ends 0]]

# -----------------------------------------------------------------------------
# VSS: guard rings, dummies and a substrate tap
# -----------------------------------------------------------------------------
foreach side {1 -1} {
    rect metal1 $tap_left [expr {$side * $ring_y - $ring_metal / 2}] \
        $row_width [expr {$side * $ring_y + $ring_metal / 2}]
    foreach slot [lsearch -all -exact $row dummy] {
        set x [lindex $unit_x $slot]
        rect metal1 [expr {$x - $pad_width / 2}] [expr {$side * ($unit_length / 2.0 + $pad_outer)}] \
            [expr {$x + $pad_width / 2}] [expr {$side * $ring_y}]
    }
}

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
