# ============================================================================
# mirror_parts.tcl                  rows and rings of the current mirrors
# ============================================================================
# Coordinates are in Magic's internal units. Sizes come in micrometres and
# pass through um.

box values 0 0 1um 1um
set units_per_um [lindex [box values] 2]

# row spacings in um
set row_defaults {
    island_gap      0.6
    ring_clearance  0.8
    ring_width      0.41
    well_margin     0.2
    track_overhang  1.0
}

proc um {value} {
    global units_per_um
    return [expr {int(round($value * $units_per_um))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# A cell holds one kit device of nf fingers with its gate contacts on top.
# The returned geometry is measured on the drawn cell, so the wiring follows
# the generator whatever its rule deck.
proc device_cell {cell kind w l nf} {
    load $cell
    set base [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    set params [dict merge $base [dict create w $w l $l nf $nf \
        guard 0 topc 1 botc 0]]
    sky130::sky130_fd_pr__${kind}_01v8_draw $params

    set diffusion [expr {$kind eq "pfet" ? "pdiff" : "ndiff"}]
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $diffusion
    lassign [select bbox] x0 y0 x1 y1
    select clear
    select area pc
    lassign [select bbox] px0 py0 px1 py1
    select clear

    set strip [um 0.29]
    return [dict create cell $cell x0 $x0 y0 $y0 \
        width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        pitch [expr {($x1 - $x0 - $strip) / $nf}] half_strip [expr {$strip / 2}] \
        gate_y0 [expr {$py0 - $y0}] gate_y1 [expr {$py1 - $y0}]]
}

# ----------------------------------------------------------------------------
# Wiring pieces
# ----------------------------------------------------------------------------
proc via1 {x y} {
    set half [um 0.13]
    set pad [um 0.16]
    rect m1 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    rect m2 [expr {$x - $pad}] [expr {$y - $half}] [expr {$x + $pad}] [expr {$y + $half}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Tap ring whose inner edge is the given rectangle, with metal 1 over it
proc tap_ring {x0 y0 x1 y1 width tap contact} {
    set X0 [expr {$x0 - $width}]
    set Y0 [expr {$y0 - $width}]
    set X1 [expr {$x1 + $width}]
    set Y1 [expr {$y1 + $width}]
    foreach layer [list $tap li m1] {
        rect $layer $X0 $Y0 $X1 $y0
        rect $layer $X0 $y1 $X1 $Y1
        rect $layer $X0 $Y0 $x0 $Y1
        rect $layer $x1 $Y0 $X1 $Y1
    }

    set inset [expr {($width - [um 0.17]) / 2}]
    set a0 [expr {$X0 + $inset}]
    set b0 [expr {$Y0 + $inset}]
    set a1 [expr {$X1 - $inset}]
    set b1 [expr {$Y1 - $inset}]
    foreach layer [list $contact mcon] {
        rect $layer $a0 $b0 $a1 [expr {$y0 - $inset}]
        rect $layer $a0 [expr {$y1 + $inset}] $a1 $b1
        rect $layer $a0 $b0 [expr {$x0 - $inset}] $b1
        rect $layer [expr {$x1 + $inset}] $b0 $a1 $b1
    }
    return [list $X0 $Y0 $X1 $Y1]
}

proc pin {name layer index x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Port on the overhang of a drain track, left or right of the ring
proc track_pin {row net side index} {
    lassign [dict get $row outer] X0 Y0 X1 Y1
    lassign [dict get $row track_ends] left right
    set centre [dict get $row tracks $net]
    set half [dict get $row half_track]
    if {$side eq "left"} {
        pin $net m2 $index $left [expr {$centre - $half}] $X0 [expr {$centre + $half}]
    } else {
        pin $net m2 $index $X1 [expr {$centre - $half}] $right [expr {$centre + $half}]
    }
}

# Port on the bottom or top side of the tap ring
proc ring_pin {row net side index} {
    lassign [dict get $row outer] X0 Y0 X1 Y1
    set width [dict get $row ring_width]
    if {$side eq "bottom"} {
        pin $net m1 $index $X0 $Y0 $X1 [expr {$Y0 + $width}]
    } else {
        pin $net m1 $index $X0 [expr {$Y1 - $width}] $X1 $Y1
    }
}

# ----------------------------------------------------------------------------
# Mirror row
# ----------------------------------------------------------------------------
# Places the islands of a row left to right with their diffusion bottom at
# (x, y), each island a two-finger device whose middle strip is the source.
# islands:   {left_drain right_drain} nets, or "dummy"
# tracks:    drain nets on metal 2 over the row, bottom to top
# diode:     the drain net that is tied to the gate bar
# settings:  track_width, and any of row_defaults to override
# Returns the ring's outer box, the gate bar and the track centres.
proc mirror_row {top pair dummy islands supply diode tracks x y settings} {
    global row_defaults
    dict with row_defaults {}
    dict with settings {}
    set half_column [um 0.115]

    # placement and strip nets
    load $top
    set columns {}
    set dummy_gates {}
    set real_gates {}
    set cursor $x
    foreach island $islands {
        if {$island eq "dummy"} {
            set device $dummy
            set nets [list $supply $supply]
        } else {
            set device $pair
            set nets [list [lindex $island 0] $supply [lindex $island 1]]
        }
        box values 0 0 0 0
        getcell [dict get $device cell] child 0 0 parent \
            [expr {$cursor - [dict get $device x0]}] [expr {$y - [dict get $device y0]}]
        set strip_x [expr {$cursor + [dict get $device half_strip]}]
        foreach net $nets {
            lappend columns [list $strip_x $net]
            incr strip_x [dict get $device pitch]
        }
        set gate_x0 [expr {$cursor + 2 * [dict get $device half_strip]}]
        set gate_x1 [expr {$cursor + [dict get $device width] - 2 * [dict get $device half_strip]}]
        if {$island eq "dummy"} {
            lappend dummy_gates [list $gate_x0 $gate_x1]
        } else {
            lappend real_gates $gate_x0 $gate_x1
        }
        incr cursor [expr {[dict get $device width] + [um $island_gap]}]
    }
    set row_x1 [expr {$cursor - [um $island_gap]}]
    set height [dict get $pair height]
    set bar_y0 [expr {$y + [dict get $pair gate_y0] - [um 0.03]}]
    set bar_y1 [expr {$y + [dict get $pair gate_y1] + [um 0.03]}]

    # tap ring
    set ring_x0 [expr {$x - [um $ring_clearance]}]
    set ring_x1 [expr {$row_x1 + [um $ring_clearance]}]
    set ring_y0 [expr {$y - [um $ring_clearance]}]
    set ring_y1 [expr {$bar_y1 + [um $ring_clearance]}]
    if {$supply eq "vdd"} {
        set outer [tap_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 [um $ring_width] nsd nsc]
        lassign $outer X0 Y0 X1 Y1
        set grow [um $well_margin]
        rect nwell [expr {$X0 - $grow}] [expr {$Y0 - $grow}] [expr {$X1 + $grow}] [expr {$Y1 + $grow}]
    } else {
        set outer [tap_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 [um $ring_width] psd psc]
    }

    # gate bar and dummy gates
    rect m1 [tcl::mathfunc::min {*}$real_gates] $bar_y0 [tcl::mathfunc::max {*}$real_gates] $bar_y1
    foreach dummy_gate $dummy_gates {
        lassign $dummy_gate gate_x0 gate_x1
        set middle [expr {($gate_x0 + $gate_x1) / 2}]
        rect m1 [expr {$middle - [um 0.15]}] $bar_y0 [expr {$middle + [um 0.15]}] [expr {$ring_y1 + [um 0.1]}]
    }

    # sources down to the ring, diodes up to the bar
    foreach column $columns {
        lassign $column strip_x net
        set cx0 [expr {$strip_x - $half_column}]
        set cx1 [expr {$strip_x + $half_column}]
        if {$net eq $supply} {
            rect m1 $cx0 [expr {$ring_y0 - [um 0.1]}] $cx1 [expr {$y + $height}]
        } elseif {$net eq $diode} {
            rect m1 $cx0 $y $cx1 $bar_y1
        }
    }

    # drain tracks
    set track_centres {}
    set count [llength $tracks]
    set track_x0 [expr {[lindex $outer 0] - [um $track_overhang]}]
    set track_x1 [expr {[lindex $outer 2] + [um $track_overhang]}]
    set half_track [expr {[um $track_width] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        set net [lindex $tracks $index]
        set centre [expr {$y + ($height * (2 * $index + 1)) / (2 * $count)}]
        dict set track_centres $net $centre
        rect m2 $track_x0 [expr {$centre - $half_track}] $track_x1 [expr {$centre + $half_track}]
        foreach column $columns {
            lassign $column strip_x column_net
            if {$column_net eq $net} {
                via1 $strip_x $centre
            }
        }
    }

    return [dict create outer $outer bar [list $bar_y0 $bar_y1] \
        tracks $track_centres track_ends [list $track_x0 $track_x1] half_track $half_track \
        ring_width [um $ring_width]]
}

proc save_layout {top} {
    load $top
    select top cell
    file mkdir build/layout
    cd build/layout
    writeall force $top {*}[cellname list children $top]
    gds write $top.gds
    cd ../..
}
