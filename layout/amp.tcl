# -----------------------------------------------------------------------------
# amp.tcl  folded cascode amplifier layout
# -----------------------------------------------------------------------------
# Each device is a kit generator cell in its own guard ring. Rows carry their
# nets on metal 2 tracks out to metal 1 trunks, the INP side's nets on the
# left and the INN side's on the right.

# Devices, w per finger (um)
set pair_w     14 ;  set pair_l     12.5
set sink_w     14 ;  set sink_l     18
set mirror_w   12 ;  set mirror_l   15
set cascode_w  10 ;  set cascode_l  4
set tail_w     4  ;  set tail_l     8
set start_w    1  ;  set start_l    4
set limit_w    4  ;  set limit_l    18
set mim_w      30 ;  set mim_l      27.5
set mim_pitch  33

# Generator geometry
set finger_space  0.29                ;# poly to poly across a shared contact
set ring_x        0.67                ;# outer contact to guard ring centre
array set ring_y  {p 1.01  n 0.965}   ;# diffusion edge to guard ring centre
array set bar_y   {p 0.32  n 0.275}   ;# diffusion edge to gate contact centre
set mim_half_x    15.93
set mim_half_y    13.95

# Wiring
set cut          0.32    ;# via square and metal 2 track width
set trunk_width  0.4
set trunk_pitch  1.0
set trunk_start  72.0
set well_gap     5.0     ;# guard ring to guard ring between wells
set block_gap    3.0
set row_gap      3.0     ;# rows on rings of their own, HV n-wells 2 um apart

# PMOS cells of a row share their rings. NMOS rings are kept apart, because
# a shared ring leaves the HV implants of neighbours 0.68 um apart (0.7 rule).
array set cell_gap {p 0  n 0.8}

# Trunks, innermost first
set left  {VDD TAIL PB DIODE TOPPA TOPP INP FOLDP SINKP NC}
set right {VSS PC NB START OUT TOPNA TOPN INN FOLDN SINKN}
foreach net $left  { set trunk($net) [expr {-$trunk_start - [lsearch $left $net] * $trunk_pitch}] }
foreach net $right { set trunk($net) [expr {$trunk_start + [lsearch $right $net] * $trunk_pitch}] }

proc um {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# Via to metal 1 at (x, y) on the metal 2 track of a net
proc connect {net x y} {
    global cut tracks
    square via1 $x $y [expr {$cut / 2}]
    lappend tracks($net,[format %.3f $y]) $x
}

proc half_x {nf l} {
    global finger_space ring_x
    return [expr {$nf * ($l + $finger_space) / 2.0 + $ring_x}]
}

# Kit device centred at (x, y)
proc device {name kind nf w l x y} {
    global ring_y
    set corner_x [expr {$x - [half_x $nf $l]}]
    set corner_y [expr {$y - $w / 2.0 - $ring_y($kind)}]
    box [um $corner_x] [um $corner_y] [um $corner_x] [um $corner_y]
    magic::gencell sky130::sky130_fd_pr__${kind}fet_g5v0d10v5 $name w $w l $l nf $nf viagb 100
}

# Row of devices centred on x = 0 above guard ring y0
# Cells are {name nf gate source drain}, with gate {NET top|bottom}, or {} for
# a dummy whose gate and drain are tied to its source.
proc row {kind w l y0 well nets cells} {
    global finger_space ring_y bar_y cell_gap
    set y [expr {$y0 + $w / 2.0 + $ring_y($kind)}]
    set pitch [expr {$l + $finger_space}]
    set index 0
    foreach net $nets {
        incr index
        set track($net) [expr {$y - $w / 2.0 + $index * $w / ([llength $nets] + 1.0)}]
    }
    set x [expr {([llength $cells] - 1) * $cell_gap($kind) / -2.0}]
    foreach cell $cells { set x [expr {$x - [half_x [lindex $cell 1] $l]}] }

    foreach cell $cells {
        lassign $cell name nf gate source drain
        set centre [expr {$x + [half_x $nf $l]}]
        device $name $kind $nf $w $l $centre $y
        connect $well $x $y0
        connect $well [expr {$centre + [half_x $nf $l]}] $y0
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set net [expr {$strip % 2 ? $drain : $source}]
            connect $net [expr {$centre + ($strip - $nf / 2.0) * $pitch}] $track($net)
        }

        set top [expr {$y + $w / 2.0 + $bar_y($kind)}]
        if {$gate eq {}} {
            # top gate contact onto the source strip
            set strip [expr {$centre - $nf / 2.0 * $pitch}]
            rect metal1 [expr {$strip - 0.115}] [expr {$y + $w / 2.0 - 0.3}] [expr {$strip + 0.3}] [expr {$top + 0.115}]
        } else {
            lassign $gate net side
            set bar [expr {$side eq "top" ? $top : 2 * $y - $top}]
            for {set finger 0} {$finger < $nf} {incr finger} {
                connect $net [expr {$centre + ($finger + 0.5 - $nf / 2.0) * $pitch}] $bar
            }
        }
        set x [expr {$centre + [half_x $nf $l] + $cell_gap($kind)}]
    }
    return [expr {$y0 + $w + 2 * $ring_y($kind)}]
}

load amp
drc off

# Compensation, MIM units in a row
set y [expr {$mim_half_y + 3}]
foreach unit {1 2} {
    set x [expr {($unit - 1.5) * $mim_pitch}]
    box [um [expr {$x - $mim_half_x}]] [um [expr {$y - $mim_half_y}]] [um [expr {$x - $mim_half_x}]] [um [expr {$y - $mim_half_y}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc$unit w $mim_w l $mim_l

    # Bottom plate down to VSS on metal 3, top plate up to OUT on metal 4
    set bottom [expr {$y - $mim_half_y - 2.5}]
    set top    [expr {$y + $mim_half_y + 2.5}]
    rect metal3 [expr {$x - 1}] [expr {$bottom - 0.5}] [expr {$x + 1}] [expr {$y - $mim_half_y + 0.5}]
    square via2 $x $bottom 0.2
    lappend tracks(VSS,[format %.3f $bottom]) $x
    rect metal4 [expr {$x - 1}] [expr {$y + $mim_half_y - 1}] [expr {$x + 1}] [expr {$top + 0.5}]
    rect metal3 [expr {$x - 0.5}] [expr {$top - 0.5}] [expr {$x + 0.5}] [expr {$top + 0.5}]
    square via3 $x $top 0.2
    square via2 $x $top 0.2
    lappend tracks(OUT,[format %.3f $top]) $x
}
set y [expr {$top + $block_gap}]

# Fold sinks, lower then upper device of each stack, and the fold cascodes
set y [row n $sink_w $sink_l $y VSS {SINKP VSS SINKN} {
    {xsd1 1 {} VSS VSS}
    {xsp2a 1 {NB top} VSS SINKP} {xsn2a 1 {NB top} VSS SINKN}
    {xsn2b 1 {NB top} VSS SINKN} {xsp2b 1 {NB top} VSS SINKP}
    {xsd2 1 {} VSS VSS}
}]
set y [row n $sink_w $sink_l $y VSS {SINKP FOLDP VSS FOLDN SINKN} {
    {xsd3 1 {} VSS VSS}
    {xsp1a 1 {NB top} SINKP FOLDP} {xsn1a 1 {NB top} SINKN FOLDN}
    {xsn1b 1 {NB top} SINKN FOLDN} {xsp1b 1 {NB top} SINKP FOLDP}
    {xsd4 1 {} VSS VSS}
}]
set cascode_y [expr {$y + $row_gap}]
set y [row n $cascode_w $cascode_l $cascode_y VSS {FOLDP DIODE OUT FOLDN} {
    {xcp 1 {NC top} FOLDP DIODE} {xcn 1 {NC top} FOLDN OUT}
}]

# START pull right of the cascodes on their ring line: the NB-gated device
# from DIODE, then its START switch to VSS. PULL joins the two on a short
# metal 2 strap of its own, with no trunk.
set gap [expr {$cell_gap(n) * 1.5}]
set x [expr {2 * [half_x 1 $cascode_l] + $gap + [half_x 1 $limit_l]}]
set centre [expr {$cascode_y + $limit_w / 2.0 + $ring_y(n)}]
set pitch [expr {$limit_l + $finger_space}]
set pull_y [expr {$cascode_y + $start_w / 2.0 + $ring_y(n)}]
device xstn n 1 $limit_w $limit_l $x $centre
connect DIODE [expr {$x - $pitch / 2}] $pull_y
set pull_left [expr {$x + $pitch / 2}]
connect NB $x [expr {$centre + $limit_w / 2.0 + $bar_y(n)}]
connect VSS [expr {$x - [half_x 1 $limit_l]}] $cascode_y
connect VSS [expr {$x + [half_x 1 $limit_l]}] $cascode_y

set x [expr {$x + [half_x 1 $limit_l] + $gap + [half_x 1 $start_l]}]
set pitch [expr {$start_l + $finger_space}]
device xst n 1 $start_w $start_l $x $pull_y
set pull_right [expr {$x - $pitch / 2}]
connect VSS   [expr {$x + $pitch / 2}] $pull_y
connect START $x [expr {$pull_y + $start_w / 2.0 + $bar_y(n)}]
connect VSS [expr {$x - [half_x 1 $start_l]}] $cascode_y
connect VSS [expr {$x + [half_x 1 $start_l]}] $cascode_y
foreach strip [list $pull_left $pull_right] { square via1 $strip $pull_y [expr {$cut / 2}] }
rect metal2 [expr {$pull_left - $cut / 2}] [expr {$pull_y - $cut / 2}] [expr {$pull_right + $cut / 2}] [expr {$pull_y + $cut / 2}]

# Input pair, ABBA over BAAB in the TAIL well
set y [expr {$y + $well_gap}]
foreach order {{a b b a} {b a a b}} end {1 2} {
    set cells [list [list xpd$end 1 {} TAIL TAIL]]
    foreach side $order {
        incr finger($side)
        if {$side eq "a"} {
            lappend cells [list xpp$finger(a) 2 {INP top} TAIL FOLDP]
        } else {
            lappend cells [list xpn$finger(b) 2 {INN bottom} TAIL FOLDN]
        }
    }
    lappend cells [list xpd[expr {$end + 2}] 1 {} TAIL TAIL]
    set y [row p $pair_w $pair_l $y TAIL {FOLDP TAIL FOLDN} $cells]
}

# Mirror cascodes, each mirror stack from its cascode up to VDD, tail
set y [expr {$y + $well_gap}]
set y [row p $cascode_w $cascode_l $y VDD {TOPP DIODE OUT TOPN} {
    {xkp 1 {PC top} TOPP DIODE} {xkn 1 {PC top} TOPN OUT}
}]
set y [row p $mirror_w $mirror_l [expr {$y + $row_gap}] VDD {TOPPA TOPP VDD TOPN TOPNA} {
    {xmd1 1 {} VDD VDD}
    {xmp2a 1 {DIODE top} TOPPA TOPP} {xmn2a 1 {DIODE top} TOPNA TOPN}
    {xmn2b 1 {DIODE top} TOPNA TOPN} {xmp2b 1 {DIODE top} TOPPA TOPP}
    {xmd2 1 {} VDD VDD}
}]
set y [row p $mirror_w $mirror_l $y VDD {VDD TOPPA TOPNA} {
    {xmd3 1 {} VDD VDD}
    {xmp1a 1 {DIODE top} VDD TOPPA} {xmn1a 1 {DIODE top} VDD TOPNA}
    {xmn1b 1 {DIODE top} VDD TOPNA} {xmp1b 1 {DIODE top} VDD TOPPA}
    {xmd4 1 {} VDD VDD}
}]
set y [row p $tail_w $tail_l [expr {$y + $row_gap}] VDD {TAIL VDD} {
    {xt 4 {PB top} VDD TAIL}
}]

# Tracks out to the trunks
foreach key [array names tracks] {
    lassign [split $key ,] net y
    set xs [lsort -real [concat $tracks($key) $trunk($net)]]
    rect metal2 [expr {[lindex $xs 0] - $cut / 2}] [expr {$y - $cut / 2}] [expr {[lindex $xs end] + $cut / 2}] [expr {$y + $cut / 2}]
    square via1 $trunk($net) $y [expr {$cut / 2}]
    lappend ends($net) $y
}
foreach net [array names ends] {
    set ys [lsort -real $ends($net)]
    set x $trunk($net)
    rect metal1 [expr {$x - $trunk_width / 2}] [expr {[lindex $ys 0] - $cut}] [expr {$x + $trunk_width / 2}] [expr {[lindex $ys end] + $cut}]
    set label_y($net) [lindex $ys end]
}

# Ports in the schematic's order, then the inner nets
foreach net {VDD VSS INP INN OUT PB PC NB NC START} {
    square metal1 $trunk($net) $label_y($net) 0.2
    label $net c metal1
    port make
}
foreach net {TAIL FOLDP FOLDN SINKP SINKN DIODE TOPP TOPN TOPPA TOPNA} {
    square metal1 $trunk($net) $label_y($net) 0.2
    label $net c metal1
}

gds write build/gds/amp.gds
quit -noprompt
