# ============================================================================
# output_mirror.tcl                 layout of the output mirror
# ============================================================================
# Run from the project root. Writes build/layout/output_mirror.mag and .gds.

source [file join [file dirname [info script]] mirror_parts.tcl]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
set pfet_w       2.0
set pfet_l       4.0
set nfet_w       1.0
set nfet_l       8.0
set row_spacing  0.8
set tracks       {track_width 0.3}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Each PMOS 4/4 is two 2/4 fingers and each NMOS 2/8 two 1/8 fingers. A pair
# shares its source.
set pmos_pair  [device_cell output_mirror_ppair  pfet $pfet_w $pfet_l 2]
set pmos_dummy [device_cell output_mirror_pdummy pfet $pfet_w $pfet_l 1]
set nmos_pair  [device_cell output_mirror_npair  nfet $nfet_w $nfet_l 2]
set nmos_dummy [device_cell output_mirror_ndummy nfet $nfet_w $nfet_l 1]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Copies in the order C S H D D H S C (PMOS) and O K D D K O (NMOS) about
# their diodes. The PMOS row is centred over the wider NMOS row.
set nmos_islands {dummy {out ovk} {mid mid} {ovk out} dummy}
set pmos_islands {dummy {mid ovs} {cm in} {in cm} {ovs mid} dummy}
set gap [um [dict get $row_defaults island_gap]]
set nmos_span [expr {2 * [dict get $nmos_dummy width] + 3 * [dict get $nmos_pair width] + 4 * $gap}]
set pmos_span [expr {2 * [dict get $pmos_dummy width] + 4 * [dict get $pmos_pair width] + 5 * $gap}]

set nmos [mirror_row output_mirror $nmos_pair $nmos_dummy $nmos_islands \
    vss mid {out ovk} 0 0 $tracks]

set pmos_x [expr {($nmos_span - $pmos_span) / 2}]
set pmos_y [expr {[lindex [dict get $nmos outer] 3] + [um $row_spacing] + [um [dict get $row_defaults well_margin]] \
    + [dict get $nmos ring_width] + [um [dict get $row_defaults ring_clearance]]}]
set pmos [mirror_row output_mirror $pmos_pair $pmos_dummy $pmos_islands \
    vdd in {mid ovs cm in} $pmos_x $pmos_y $tracks]

# ----------------------------------------------------------------------------
# Diode node between the rows
# ----------------------------------------------------------------------------
# The mid track is the lowest PMOS track, so its drop to the NMOS gate bar
# crosses only the two rings. The drop lands over a gate of the diode pair,
# clear of the source strip in its middle.
set drop_x [expr {($nmos_span - [dict get $nmos_pair pitch]) / 2}]
set half [dict get $pmos half_track]
lassign [dict get $nmos bar] bar_y0 bar_y1
set bar_centre [expr {($bar_y0 + $bar_y1) / 2}]
rect m2 [expr {$drop_x - $half}] $bar_centre [expr {$drop_x + $half}] [dict get $pmos tracks mid]
via1 $drop_x $bar_centre

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
ring_pin  $pmos vdd top    1
ring_pin  $nmos vss bottom 2
track_pin $pmos in  left   3
track_pin $nmos out right  4
track_pin $pmos cm  right  5
track_pin $pmos ovs right  6
track_pin $nmos ovk right  7

save_layout output_mirror
quit -noprompt
