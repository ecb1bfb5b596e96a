# ============================================================================
# input_mirror.tcl                  layout of the PMOS input mirror
# ============================================================================
# Run from the project root. Writes build/layout/input_mirror.mag and .gds.

source [file join [file dirname [info script]] mirror_parts.tcl]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
set finger_w  4.0
set finger_l  8.0
set tracks    {track_width 0.4}

# ----------------------------------------------------------------------------
# Devices and row
# ----------------------------------------------------------------------------
# Each 8/8 device is two 4/8 fingers. A pair shares its source, and the
# copies sit in the order A B D D B A about the diode.
set pair  [device_cell input_mirror_pair  pfet $finger_w $finger_l 2]
set dummy [device_cell input_mirror_dummy pfet $finger_w $finger_l 1]

set row [mirror_row input_mirror $pair $dummy \
    {dummy {o1 o2} {in in} {o2 o1} dummy} vdd in {o2 o1 in} 0 0 $tracks]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
ring_pin  $row vdd bottom 1
track_pin $row in  left   2
track_pin $row o1  right  3
track_pin $row o2  right  4

save_layout input_mirror
quit -noprompt
