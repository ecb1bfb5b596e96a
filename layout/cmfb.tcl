# ============================================================================
# cmfb.tcl                          layout of the common-mode feedback
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cmfb.tcl

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
set pair_w       4          ;# split pair and sense units, one finger of two
set pair_l       16
set replica_w    2
set replica_l    16
set shift_w      4          ;# XMXB, two fingers
set shift_l      1
set level_w      0.42       ;# XMGX and XMSX, one finger each
set level_l      16
set copy_w       4          ;# XMPX
set mirror_w     4          ;# reference units, one finger of two
set mirror_l     8
set dummy_l      1
set bias_w       2          ;# XMPB
set bias_l       8
set switch_w     1
set inverter_w   0.42
set switch_l     0.15

# ----------------------------------------------------------------------------
# Pitches and clearances (um)
# ----------------------------------------------------------------------------
set dummy_gap    0.3        ;# diffusion gap between a row and its dummies
set row_gap      1.4        ;# poly top of one row to poly bottom of the next
set ring_gap     1.0        ;# ring centre line to the nearest diffusion
set switch_gap   1.5        ;# diffusion gap between switches
set track_pitch  0.6
set track_width  0.3
set trunk_pitch  0.75
set trunk_width  0.4
set block_gap    3.0        ;# ring to ring between blocks

# Every cell is written into build/layout, and stale device cells are
# removed first because load would read them back.
file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain cmfb*.mag] {file delete $stale}
drc off
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Via1 with its metal 1 landing stretched along the wire below it
proc via1 {x y {along v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect m3   [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# Tap line on a centre line, with contacts, local interconnect and metal 1.
# The cuts stop 0.45 um short of either end, which keeps them clear of the
# cuts of a line that meets this one at a corner or a T.
proc tap_line {ax ay bx by tap contact} {
    set sx1 [expr {$ax - 0.085}]
    set sy1 [expr {$ay - 0.085}]
    set sx2 [expr {$bx + 0.085}]
    set sy2 [expr {$by + 0.085}]
    if {$ax == $bx} {
        set cut [list $sx1 [expr {$sy1 + 0.45}] $sx2 [expr {$sy2 - 0.45}]]
        rect m1 [expr {$ax - 0.115}] [expr {$sy1 - 0.03}] [expr {$ax + 0.115}] [expr {$sy2 + 0.03}]
    } else {
        set cut [list [expr {$sx1 + 0.45}] $sy1 [expr {$sx2 - 0.45}] $sy2]
        rect m1 [expr {$sx1 - 0.03}] [expr {$ay - 0.115}] [expr {$sx2 + 0.03}] [expr {$ay + 0.115}]
    }
    rect li $sx1 $sy1 $sx2 $sy2
    rect $contact {*}$cut
    rect $tap $sx1 $sy1 $sx2 $sy2
    rect mcon {*}$cut
}

proc ring {x1 y1 x2 y2 tap contact} {
    tap_line $x1 $y1 $x1 $y2 $tap $contact
    tap_line $x2 $y1 $x2 $y2 $tap $contact
    tap_line $x1 $y1 $x2 $y1 $tap $contact
    tap_line $x1 $y2 $x2 $y2 $tap $contact
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Each device is drawn once by the kit's generator in its own cell, and its
# diffusion and gate contact are measured there, so rows are placed from
# the drawn geometry rather than from copied rules.
array set device {}

proc device {model w l nf} {
    global device
    set name [string map {. p} "cmfb_${model}_w${w}_l${l}_f${nf}"]
    if {[info exists device($name)]} {return $device($name)}
    set full sky130_fd_pr__$model
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::${full}_defaults] \
        [dict create w $w l $l nf $nf guard 0 botc 0]]
    sky130::${full}_draw $parameters
    set diffusion [expr {[string index $model 0] eq "p" ? "pdiff" : "ndiff"}]
    box values -500um -500um 500um 500um
    select clear
    select area $diffusion
    lassign [select bbox] xl yb xr yt
    select clear
    select area polycont
    lassign [select bbox] - gb - gt
    select clear
    save $name
    set s 0.005
    set device($name) [dict create name $name model $model w $w nf $nf l $l \
        xl [expr {$xl * $s}] xr [expr {$xr * $s}] yb [expr {$yb * $s}] \
        yt [expr {$yt * $s}] yg [expr {($gb + $gt) * $s / 2.0}] pitch [expr {$l + 0.29}]]
    return $device($name)
}

# Places a device with its diffusion's lower left corner at (x, y) and
# returns its contact columns and gate row in cell coordinates.
proc place {cell x y} {
    set ox [expr {$x - [dict get $cell xl]}]
    set oy [expr {$y - [dict get $cell yb]}]
    box values 0 0 0 0
    getcell [dict get $cell name] child 0 0 parent [grid $ox]um [grid $oy]um
    set columns {}
    for {set i 0} {$i <= [dict get $cell nf]} {incr i} {
        lappend columns [expr {$x + 0.145 + $i * [dict get $cell pitch]}]
    }
    return [dict create columns $columns gate [expr {$oy + [dict get $cell yg]}] \
        bottom $y top [expr {$oy + [dict get $cell yt]}] \
        right [expr {$x + [dict get $cell xr] - [dict get $cell xl]}]]
}

proc width_of {cell} {
    return [expr {[dict get $cell xr] - [dict get $cell xl]}]
}

proc height_of {cell} {
    return [expr {[dict get $cell yt] - [dict get $cell yb]}]
}

# Diffusion bottom to the poly top of the gate contact
proc reach_of {cell} {
    return [expr {[dict get $cell yg] + 0.165 - [dict get $cell yb]}]
}

# Metal 1 across every finger's gate contact
proc gate_bar {placed} {
    set columns [dict get $placed columns]
    set y [dict get $placed gate]
    rect m1 [expr {[lindex $columns 0] + 0.165}] [expr {$y - 0.115}] \
            [expr {[lindex $columns end] - 0.165}] [expr {$y + 0.115}]
}

# ----------------------------------------------------------------------------
# Wiring record
# ----------------------------------------------------------------------------
# Every net leaves its row on a metal 2 track that runs right to the net's
# metal 3 trunk. A track is {net y x}, x being its left end.
set tracks {}

proc track {net y x} {
    global tracks
    lappend tracks [list $net $y $x]
}

# ----------------------------------------------------------------------------
# Matched rows
# ----------------------------------------------------------------------------
# A row is a dummy, the active fingers and a dummy. The dummies stand on
# their own diffusion, so only their poly edge faces the end fingers, and a
# short dummy gate gives that edge at a fraction of a long one's area.
# Tracks run over the diffusion, one per net in the order of the columns,
# and the gate track runs over the gate contacts. A dash is a diffusion
# shared inside the row that needs no wire.
proc dummy_of {active} {
    global dummy_l
    return [device [dict get $active model] [dict get $active w] $dummy_l 1]
}

proc row_width {active} {
    global dummy_gap
    return [expr {2 * [width_of [dummy_of $active]] + [width_of $active] + 2 * $dummy_gap}]
}

proc matched_row {active x y nets gate ring_left ring_right} {
    global dummy_gap track_pitch
    set dummy [dummy_of $active]
    set left  [place $dummy $x $y]
    set xa    [expr {[dict get $left right] + $dummy_gap}]
    set row   [place $active $xa $y]
    set right [place $dummy [expr {[dict get $row right] + $dummy_gap}] $y]

    # dummies tied to the ring
    foreach placed [list $left $right] edge [list $ring_left $ring_right] {
        set columns [dict get $placed columns]
        set yg [dict get $placed gate]
        set xs [list [expr {[lindex $columns 0] - 0.115}] [expr {[lindex $columns end] + 0.115}] $edge]
        rect m1 [tcl::mathfunc::min {*}$xs] [expr {$yg - 0.115}] [tcl::mathfunc::max {*}$xs] [expr {$yg + 0.115}]
        foreach column $columns {
            rect m1 [expr {$column - 0.115}] [expr {[dict get $placed top] - 0.2}] \
                    [expr {$column + 0.115}] $yg
        }
    }

    # gate
    gate_bar $row
    set columns [dict get $row columns]
    set xg [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}]
    via1 $xg [dict get $row gate] h
    track $gate [dict get $row gate] [expr {$xg - 0.2}]

    # source and drain tracks
    set order {}
    foreach net $nets {
        if {$net ne "-" && [lsearch $order $net] < 0} {lappend order $net}
    }
    foreach net $order {
        set ty [expr {$y + 0.45 + [lsearch $order $net] * $track_pitch}]
        set first {}
        foreach column $columns name $nets {
            if {$name ne $net} continue
            via1 $column $ty
            if {$first eq {}} {set first $column}
        }
        track $net $ty [expr {$first - 0.2}]
    }
    return [dict get $right right]
}

# ----------------------------------------------------------------------------
# Switch rows
# ----------------------------------------------------------------------------
# Small devices stand on one diffusion line above the ring line at base.
# Each contact column drops in metal 1 to its net's track in the channel
# below, and each gate rises to its net's track in the channel above. A
# device is {cell nets gate}. Returns the right end and the top track.
proc switch_row {devices x base below above} {
    global switch_gap track_pitch ring_gap
    set y [expr {$base + $ring_gap + 1.2 + ([llength $below] - 1) * $track_pitch}]
    set height 0
    foreach entry $devices {
        set height [expr {max($height, [height_of [lindex $entry 0]])}]
    }
    set top [expr {$y + $height + 0.8 + $track_pitch}]
    foreach entry $devices {
        lassign $entry cell nets gate
        set placed [place $cell $x $y]
        set columns [dict get $placed columns]
        if {[llength $columns] > 2} {gate_bar $placed}

        foreach column $columns net $nets {
            set ty [expr {$y - 0.9 - [lsearch $below $net] * $track_pitch}]
            rect m1 [expr {$column - 0.115}] [expr {$ty - 0.16}] [expr {$column + 0.115}] [expr {$y + 0.1}]
            via1 $column $ty
            track $net $ty [expr {$column - 0.2}]
        }

        set xg [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}]
        set ty [expr {$top + [lsearch $above $gate] * $track_pitch}]
        rect m1 [expr {$xg - 0.115}] [dict get $placed gate] [expr {$xg + 0.115}] [expr {$ty + 0.16}]
        via1 $xg $ty
        track $gate $ty [expr {$xg - 0.2}]
        set x [expr {[dict get $placed right] + $switch_gap}]
    }
    return [list $x [expr {$top + ([llength $above] - 1) * $track_pitch}]]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
set pair     [device nfet_01v8     $pair_w     $pair_l     2]
set replica  [device nfet_01v8     $replica_w  $replica_l  2]
set mirror   [device pfet_01v8     $mirror_w   $mirror_l   4]
set shift    [device nfet_01v8_lvt $shift_w    $shift_l    2]
set level    [device nfet_01v8     $level_w    $level_l    2]
set nswitch  [device nfet_01v8     $switch_w   $switch_l   1]
set ninvert  [device nfet_01v8     $inverter_w $switch_l   1]
set pbias    [device pfet_01v8     $bias_w     $bias_l     1]
set pcopy    [device pfet_01v8     $copy_w     $bias_l     1]
set pswitch  [device pfet_01v8     $switch_w   $switch_l   1]
set pinvert  [device pfet_01v8     $inverter_w $switch_l   1]

# Dummies are made here too, because drawing a new cell leaves it loaded.
foreach active [list $pair $replica $mirror] {dummy_of $active}

load cmfb

# ----------------------------------------------------------------------------
# Split pair, sense units and replica
# ----------------------------------------------------------------------------
# The four pair rows put each of XMKL, XMCL, XMKR and XMCR in two rows at
# mirrored places, and the three sense rows do the same for XMND, XMNE and
# XMNT, so every device of a group shares one centroid.
set pair_rows {
    {kl ml cs}
    {cs mr kr}
    {kr mr cs}
    {cs ml kl}
}
set sense_rows {
    {cms vss cs}
    {cms vss cms}
    {cs vss cms}
}

set ring_right [expr {2 * $ring_gap + max([row_width $pair], [row_width $mirror])}]
set x0 $ring_gap
set y $ring_gap
set pair_pitch [expr {[reach_of $pair] + 0.13 + $row_gap}]
# The rows are wider than twice the latch-up distance to a tap, so a tap
# line runs in every gap between rows.
foreach nets [concat $pair_rows $sense_rows] {
    set gate [expr {[lsearch $pair_rows $nets] >= 0 ? "kb" : "cms"}]
    matched_row $pair $x0 $y $nets $gate 0 $ring_right
    set y [expr {$y + $pair_pitch}]
    set ty [expr {$y - 0.13 - $row_gap / 2}]
    tap_line 0 $ty $ring_right $ty psd psc
}
matched_row $replica $x0 $y {kb - kx} kb 0 $ring_right
set y [expr {$y + [reach_of $replica] + $ring_gap}]
ring 0 0 $ring_right $y psd psc
set ties [list [list vss $ring_right 0.5]]

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# XMXB, the follower under the replica, stands with the NMOS switches.
set switches {
    nmos  shift    {vdd kx vdd} kg
    nmos  ninvert  {rstb vss}   rst
    nmos  nswitch  {kl vdd}     rst
    nmos  nswitch  {kl cfl}     rstb
    nmos  nswitch  {cfl pl}     rstb
    nmos  nswitch  {pr cfr}     rstb
    nmos  nswitch  {cfr kr}     rstb
    nmos  nswitch  {vdd kr}     rst
    pmos  pbias    {kb vdd}     ir
    pmos  pcopy    {kg vdd}     ir
    level level    {kg vss kx}  kg
    pmos  pinvert  {rstb vdd}   rst
    pmos  pswitch  {kl cfl}     rst
    pmos  pswitch  {cfl pl}     rst
    pmos  pswitch  {pl vss}     rstb
    pmos  pswitch  {vss pr}     rstb
    pmos  pswitch  {pr cfr}     rst
    pmos  pswitch  {cfr kr}     rst
}

proc switch_block {side base below above} {
    global switches ring_right x0
    set devices {}
    foreach {group cell nets gate} $switches {
        if {$group eq $side} {lappend devices [list [uplevel #0 set $cell] $nets $gate]}
    }
    lassign [switch_row $devices $x0 $base $below $above] end top
    if {$end > $ring_right} {error "$side switches overrun the ring"}
    return $top
}

set base [expr {$y + $block_gap}]
set top [switch_block nmos $base {kx vss rstb kl vdd cfl pl pr cfr kr} {kg rst rstb}]
set y [expr {$top + $ring_gap}]
ring 0 $base $ring_right $y psd psc
lappend ties [list vss $ring_right [expr {$base + 0.5}]]

# ----------------------------------------------------------------------------
# Level diode and sink
# ----------------------------------------------------------------------------
# XMGX and XMSX share one diffusion, so the sink copies the diode.
set base [expr {$y + $block_gap}]
set top [switch_block level $base {kg vss kx} {kg}]
set y [expr {$top + $ring_gap}]
ring 0 $base $ring_right $y psd psc
lappend ties [list vss $ring_right [expr {$base + 0.5}]]

# ----------------------------------------------------------------------------
# Reference mirror and PMOS switches
# ----------------------------------------------------------------------------
# The two mirror rows hold XMPL, XMPD, XMPE and XMPR in mirrored order, so
# the copies share the centroid of the diode units.
set base [expr {$y + $block_gap}]
set top [switch_block pmos $base {kb kg vdd rstb kl cfl pl vss pr cfr kr} {ir rst rstb}]
set y [expr {$top + $ring_gap + 0.3}]
set mirror_pitch [expr {[reach_of $mirror] + 0.13 + $row_gap}]
foreach nets {{pl vdd ir vdd pr} {pr vdd ir vdd pl}} {
    matched_row $mirror $x0 $y $nets ir 0 $ring_right
    set y [expr {$y + $mirror_pitch}]
}
set y [expr {$y - $row_gap + $ring_gap}]
ring 0 $base $ring_right $y nsd nsc
rect nwell -0.5 [expr {$base - 0.5}] [expr {$ring_right + 0.5}] [expr {$y + 0.5}]
lappend ties [list vdd $ring_right [expr {$base + 0.5}]]

# ----------------------------------------------------------------------------
# Ring ties
# ----------------------------------------------------------------------------
foreach tie $ties {
    lassign $tie net tx ty
    via1 $tx $ty
    track $net $ty [expr {$tx - 0.2}]
}

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
# Ports come first, in the schematic's order, then the inner nets.
set trunks {vdd vss rst cms ir cfl cfr kb cs kl kr ml mr kx kg pl pr rstb}
set trunk_x0 [expr {$ring_right + 2.0}]
array set low {}
array set high {}
foreach entry $tracks {
    lassign $entry net ty tx
    set index [lsearch $trunks $net]
    if {$index < 0} {error "net $net has no trunk"}
    set xt [expr {$trunk_x0 + $index * $trunk_pitch}]
    rect m2 $tx [expr {$ty - $track_width / 2}] [expr {$xt + 0.19}] [expr {$ty + $track_width / 2}]
    via2 $xt $ty
    if {![info exists low($net)] || $ty < $low($net)} {set low($net) $ty}
    if {![info exists high($net)] || $ty > $high($net)} {set high($net) $ty}
}

set ports {vdd vss rst cms ir cfl cfr}
foreach net $trunks {
    set xt [expr {$trunk_x0 + [lsearch $trunks $net] * $trunk_pitch}]
    set bottom [expr {$low($net) - 0.3}]
    set top    [expr {$high($net) + 0.3}]
    rect m3 [expr {$xt - $trunk_width / 2}] $bottom [expr {$xt + $trunk_width / 2}] $top
    box values [grid [expr {$xt - 0.1}]]um [grid [expr {$top - 0.5}]]um \
               [grid [expr {$xt + 0.1}]]um [grid [expr {$top - 0.3}]]um
    label $net c metal3
    if {[lsearch $ports $net] >= 0} {port make}
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
save cmfb
gds write cmfb.gds
quit -noprompt
