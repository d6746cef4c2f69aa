# -----------------------------------------------------------------------------
# pnp_array.tcl  Kuijk core PNP pair, 5 by 5 with dummy ring
# -----------------------------------------------------------------------------
# Distances in um. The unit is the kit's fixed PNP cell, 6.7 um square, and
# the offsets below are its ring and emitter edges measured from its corner.
set pitch           6.44
set unit            6.7
set size            5
set collector_in    0.13
set collector_out   0.625
set base_in         0.945
set base_out        1.305
set emitter_in      1.825
set emitter_out     4.875
set contact_margin  0.3
set track_width     1.0
set track_offset    0.2
set via_margin      0.1
set spine_width     1.0
set spine_gap       0.5

# Unit roles, top row first as in ip/pnp_array.sp
# A is Q1 on EA, B a Q2 unit on EB, D a dummy with its emitter on VSS.
set plan {
    {D D D D D}
    {D B B B D}
    {D B A B D}
    {D B B B D}
    {D D D D D}
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc role {row column} {
    global plan size
    return [lindex $plan [expr {$size - 1 - $row}] $column]
}

load pnp_array
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xq nx $size ny $size

set span   [expr {($size - 1) * $pitch + $unit}]
set centre [expr {$unit / 2.0}]

# Base and collector rings
# The generator leaves both rings on local interconnect, so every unit
# gets contacts and a metal1 frame that ties its own base to the shared
# collector ring, which is also the cell's substrate tap. Contacts stay on
# the straight sides, clear of the corners.
for {set column 0} {$column < $size} {incr column} {
    for {set row 0} {$row < $size} {incr row} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        set inner [expr {$unit - $base_out}]
        set outer [expr {$unit - $collector_in}]
        rect metal1 [expr {$x + $collector_in}] [expr {$y + $collector_in}] [expr {$x + $outer}] [expr {$y + $base_out}]
        rect metal1 [expr {$x + $collector_in}] [expr {$y + $inner}] [expr {$x + $outer}] [expr {$y + $outer}]
        rect metal1 [expr {$x + $collector_in}] [expr {$y + $collector_in}] [expr {$x + $base_out}] [expr {$y + $outer}]
        rect metal1 [expr {$x + $inner}] [expr {$y + $collector_in}] [expr {$x + $outer}] [expr {$y + $outer}]

        set bottom [expr {$y + $base_out + $contact_margin}]
        set top    [expr {$y + $inner - $contact_margin}]
        foreach {left right} [list $collector_in $collector_out $base_in $base_out \
                                   [expr {$unit - $base_out}] [expr {$unit - $base_in}] \
                                   [expr {$unit - $collector_out}] [expr {$unit - $collector_in}]] {
            rect viali [expr {$x + $left}] $bottom [expr {$x + $right}] $top
        }
    }
}

# Dummy emitters
# A metal1 strap joins each dummy's emitter to its own base frame.
for {set column 0} {$column < $size} {incr column} {
    for {set row 0} {$row < $size} {incr row} {
        if {[role $row $column] eq "D"} {
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            rect metal1 [expr {$x + $base_out}] [expr {$y + $emitter_in}] [expr {$x + $emitter_in}] [expr {$y + $emitter_out}]
        }
    }
}

# Emitter buses
# Every active row carries one EA and one EB track, and the two combs are
# the same shape turned half round, so both buses have the same length and
# shape. The spines run over the dummy columns.
set first [expr {$pitch + $centre}]
set last  [expr {($size - 2) * $pitch + $centre}]

set ea_spine_left  [expr {$centre - $spine_width / 2.0}]
set ea_spine_right [expr {$ea_spine_left + $spine_width}]
set eb_spine_right [expr {$span - $ea_spine_left}]
set eb_spine_left  [expr {$eb_spine_right - $spine_width}]

for {set row 1} {$row < $size - 1} {incr row} {
    set middle [expr {$row * $pitch + $centre}]
    set ea_bottom [expr {$middle + $track_offset}]
    set ea_top    [expr {$ea_bottom + $track_width}]
    set eb_top    [expr {$middle - $track_offset}]
    set eb_bottom [expr {$eb_top - $track_width}]
    rect metal2 $ea_spine_left $ea_bottom [expr {$eb_spine_left - $spine_gap}] $ea_top
    rect metal2 [expr {$ea_spine_right + $spine_gap}] $eb_bottom $eb_spine_right $eb_top

    for {set column 1} {$column < $size - 1} {incr column} {
        set x [expr {$column * $pitch}]
        switch [role $row $column] {
            A {set via_bottom $ea_bottom}
            B {set via_bottom $eb_bottom}
            default {continue}
        }
        rect via1 [expr {$x + $emitter_in + $via_margin}] [expr {$via_bottom + $via_margin}] \
                  [expr {$x + $emitter_out - $via_margin}] [expr {$via_bottom + $track_width - $via_margin}]
    }
}

rect metal2 $ea_spine_left [expr {$first + $track_offset}] $ea_spine_right [expr {$last + $track_offset + $track_width}]
rect metal2 $eb_spine_left [expr {$first - $track_offset - $track_width}] $eb_spine_right [expr {$last - $track_offset}]

# Ports
# EA is labelled on its track right over Q1's emitter, so the core node A
# joins there and no bus lies in series with Q1.
set q1_x   [expr {($size / 2) * $pitch}]
set middle [expr {$q1_x + $centre}]
box [expr {$q1_x + $emitter_in}]um [expr {$middle + $track_offset}]um [expr {$q1_x + $emitter_out}]um [expr {$middle + $track_offset + $track_width}]um
label EA c metal2
port make
box ${eb_spine_left}um [expr {$middle - $track_width}]um ${eb_spine_right}um ${middle}um
label EB c metal2
port make
box ${collector_in}um [expr {$middle - 0.5}]um ${collector_out}um [expr {$middle + 0.5}]um
label VSS c metal1
port make

gds write build/gds/pnp_array.gds
quit -noprompt
