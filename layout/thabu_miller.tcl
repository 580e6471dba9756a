source [file join [file dirname [info script]] common.tcl]

# STRIPS ACROSS
# Resistor strips are placed turned (place_across), so they run along x with their 2.16 um
# contact heads at each end. A strip's bounding box is the poly alone: the implants reach
# 0.29 to 0.46 um further across.

# centre line of a strip placed at y
proc mid {y width} {
    return [expr {$y + $width / 2.0}]
}

begin_cell thabu_miller

# CAPACITOR
# The bottom plate (metal3) is stage and reaches metal4 in the generator's via3 column
# at the right edge; the top plate (metal4) is tap.
set cap_w 25.71
set cap_h 24.25
place XCC sky130_fd_pr__cap_mim_m3_1 0 0 w 23.85 l 23.85
pin stage metal3 [expr {$cap_w - 0.4}] 11.0 $cap_w 13.0

# RESISTOR BAND
# One p-tap ring over the capacitor. From the top: dummy, XRL in two 18 um strips,
# XRB, dummy. XRB and its dummy stand at the right end, under XRL's rmid end.
set ring_y0 $cap_h
set ring 0.41
set gap 0.48
set space 0.48
set head 2.16
set long [expr {18 + 2 * $head}]
set short [expr {7 + 2 * $head}]
set x0 [expr {($cap_w - $long) / 2.0}]
set x1 [expr {$x0 + $long}]
set xb [expr {$x1 - $short}]

set dummy_low [expr {$ring_y0 + $ring + $gap}]
set rb_y [expr {$dummy_low + 0.69 + $space}]
set rl2_y [expr {$rb_y + 0.69 + $space}]
set rl1_y [expr {$rl2_y + 0.35 + $space}]
set dummy_high [expr {$rl1_y + 0.35 + $space}]
set ring_y1 [expr {$dummy_high + 0.35 + $gap + $ring}]

place_across XRD1 sky130_fd_pr__res_high_po_0p35 $x0 $dummy_high l 18
place_across XRL1 sky130_fd_pr__res_high_po_0p35 $x0 $rl1_y l 18
place_across XRL2 sky130_fd_pr__res_high_po_0p35 $x0 $rl2_y l 18
place_across XRB sky130_fd_pr__res_high_po_0p69 $xb $rb_y l 7
place_across XRD2 sky130_fd_pr__res_high_po_0p69 $xb $dummy_low l 7

# XRL's lower strip sees poly under its left part too, not open field
set fill_length 6
set fill_y [expr {$rb_y + 0.69 - 0.35}]
place_across XRD3 sky130_fd_pr__res_high_po_0p35 $x0 $fill_y l $fill_length

tap_ring psd psc 0 $ring_y0 $cap_w $ring_y1 $ring
pin vss metal1 0 [expr {$ring_y0 + 2.0}] $ring [expr {$ring_y0 + 3.0}]

# centre lines of the heads
set left_head [expr {$x0 + $head / 2.0}]
set right_head [expr {$x1 - $head / 2.0}]
set tap_head [expr {$xb + $head / 2.0}]

# dummies, both heads to the ring
foreach x [list $left_head $right_head] {
    rect metal1 [expr {$x - 0.5}] [mid $dummy_high 0.35] [expr {$x + 0.5}] [expr {$ring_y1 - 0.2}]
}
foreach x [list $tap_head $right_head] {
    rect metal1 [expr {$x - 0.5}] [expr {$ring_y0 + 0.2}] [expr {$x + 0.5}] [mid $dummy_low 0.69]
}

set fill_right [expr {$x0 + $fill_length + 1.5 * $head}]
foreach x [list $left_head $fill_right] {
    rect metal1 [expr {$x - 0.5}] [expr {$ring_y0 + 0.2}] [expr {$x + 0.5}] [mid $fill_y 0.35]
}

# XRL's two strips in series at the left end
rect metal1 [expr {$left_head - 0.5}] [mid $rl2_y 0.35] [expr {$left_head + 0.5}] [mid $rl1_y 0.35]

# FIRST
# XRL's upper strip ends at first, so its wire is one short metal3 drop to the top
# edge, the whole band away from the bottom plate
set first_y [mid $rl1_y 0.35]
via_stack $right_head $first_y
vstrap metal3 $right_head [expr {$first_y - 0.21}] $ring_y1 0.42
pin first metal3 [expr {$right_head - 0.21}] [expr {$ring_y1 - 0.4}] [expr {$right_head + 0.21}] $ring_y1

# RMID
# XRL's end joined to XRB's, out on metal2 over the ring
set rmid_y [mid $rl2_y 0.35]
rect metal1 [expr {$right_head - 0.5}] [mid $rb_y 0.69] [expr {$right_head + 0.5}] $rmid_y
via1 [expr {$right_head + 0.6}] $rmid_y
hstrap metal2 [expr {$right_head + 0.38}] $cap_w $rmid_y 0.44
pin rmid metal2 [expr {$cap_w - 0.4}] [expr {$rmid_y - 0.22}] $cap_w [expr {$rmid_y + 0.22}]

# TAP
# The bottom plate's metal4 column closes the capacitor's right edge to the top plate,
# so tap leaves above the capacitor: XRB's free end up to metal4, down onto the top
# plate and out to the right edge.
set tap_y [mid $rb_y 0.69]
set plate_y 23.0  ;# inside the top plate, whose metal4 ends at 23.855
via_stack $tap_head $tap_y
via3 $tap_head $tap_y
vstrap metal4 $tap_head $plate_y [expr {$tap_y + 0.3}] 0.6
hstrap metal4 $tap_head $cap_w $tap_y 0.6
pin tap metal4 [expr {$cap_w - 0.4}] [expr {$tap_y - 0.3}] $cap_w [expr {$tap_y + 0.3}]

end_cell thabu_miller
