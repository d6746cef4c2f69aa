# -----------------------------------------------------------------------------
# pnp_array.tcl  Kuijk core PNP pair, 3 by 3 common centroid
# -----------------------------------------------------------------------------
# Distances in um. The unit is the kit's fixed PNP cell, 6.7 um square, and
# the offsets below are its ring and emitter edges measured from its corner.
set pitch           6.44
set unit            6.7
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

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

load pnp_array
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xq nx 3 ny 3

set span   [expr {2 * $pitch + $unit}]
set centre [expr {$unit / 2.0}]

# Base and collector rings
# The generator leaves both rings on local interconnect, so every unit
# gets contacts and a metal1 frame that ties its own base to the shared
# collector ring, which is also the cell's substrate tap. Contacts stay on
# the straight sides, clear of the corners.
for {set column 0} {$column < 3} {incr column} {
    for {set row 0} {$row < 3} {incr row} {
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

# Emitter buses
# Every row carries one EA and one EB track, and the two combs are the same
# shape turned half round, so both buses have the same length and shape.
# Q1 at the centre is the only emitter on EA.
set ea_spine_left  [expr {-$spine_gap - 2 * $spine_width}]
set ea_spine_right [expr {$ea_spine_left + $spine_width}]
set eb_spine_right [expr {$span + $spine_gap + 2 * $spine_width}]
set eb_spine_left  [expr {$eb_spine_right - $spine_width}]

for {set row 0} {$row < 3} {incr row} {
    set middle [expr {$row * $pitch + $centre}]
    set ea_bottom [expr {$middle + $track_offset}]
    set ea_top    [expr {$ea_bottom + $track_width}]
    set eb_top    [expr {$middle - $track_offset}]
    set eb_bottom [expr {$eb_top - $track_width}]
    rect metal2 $ea_spine_left $ea_bottom [expr {$eb_spine_left - $spine_gap}] $ea_top
    rect metal2 [expr {$ea_spine_right + $spine_gap}] $eb_bottom $eb_spine_right $eb_top

    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$column * $pitch}]
        if {$row == 1 && $column == 1} {
            set via_bottom $ea_bottom
        } else {
            set via_bottom $eb_bottom
        }
        rect via1 [expr {$x + $emitter_in + $via_margin}] [expr {$via_bottom + $via_margin}] \
                  [expr {$x + $emitter_out - $via_margin}] [expr {$via_bottom + $track_width - $via_margin}]
    }
}

set first [expr {$centre}]
set last  [expr {2 * $pitch + $centre}]
rect metal2 $ea_spine_left [expr {$first + $track_offset}] $ea_spine_right [expr {$last + $track_offset + $track_width}]
rect metal2 $eb_spine_left [expr {$first - $track_offset - $track_width}] $eb_spine_right [expr {$last - $track_offset}]

# Ports
box ${ea_spine_left}um [expr {$pitch + $centre}]um ${ea_spine_right}um [expr {$pitch + $centre + $track_width}]um
label EA c metal2
port make
box ${eb_spine_left}um [expr {$pitch + $centre - $track_width}]um ${eb_spine_right}um [expr {$pitch + $centre}]um
label EB c metal2
port make
box ${collector_in}um [expr {$pitch + $centre - 0.5}]um ${collector_out}um [expr {$pitch + $centre + 0.5}]um
label VSS c metal1
port make

gds write build/gds/pnp_array.gds
quit -noprompt
