source [file join [file dirname [info script]] common.tcl]

begin_cell thabu_bias

# ROW
# Fingers of 4 um at L = 1 um on the 1.29 um pitch of the tail and load units. The
# diode's drain strip (vbp) can't be shared with a bank unit or a dummy, so the row
# is two diffusions on one finger grid, with slot 9 left empty:
#   left  (slots 0 to 8):   dummy, four bank units, XMS, XMD, two dummies on vbp
#   right (slots 10 to 16): dummy, five bank units, dummy on bank
# Strips 0 to 9 are vdd vdd bank vdd bank vdd stack vbp vbp vbp, strips 10 to 17 vdd vdd
# bank vdd bank vdd bank bank.
# The diode and every bank unit sit at least one dummy from the end of their diffusion, as
# the tail and load units do, since the kit's models shift the threshold with the distance
# to the diffusion's end: at the bare end the diode drew 1.6 times a unit's current.
set pitch 1.29
set row_x 1.81
set row_y 1.68
set right_x [expr {$row_x + 10 * $pitch}]

place XLEFT sky130_fd_pr__pfet_01v8 $row_x $row_y w 4 l 1 nf 9 topc 1 botc 0
place XRIGHT sky130_fd_pr__pfet_01v8 $right_x $row_y w 4 l 1 nf 7 topc 1 botc 0

proc strip {k} {
    global row_x pitch
    return [expr {$row_x + 0.325 + $k * $pitch}]
}

proc gate_pad {slot} {
    global row_x pitch
    return [expr {$row_x + 0.49 + $slot * $pitch}]
}

# WELL AND TAPS
# The gates sit 2 um in from the well's edge, as in the tail row.
set row_right [expr {$right_x + 7 * $pitch + 0.47}]
set nring_x0 0.2
set nring_x1 [expr {$row_right + 1.79}]
set nring_y0 0.2
set nring_y1 [expr {$row_y + 6.405}]
set block_x1 [expr {$nring_x1 + 0.2}]
rect nwell 0 0 $block_x1 [expr {$nring_y1 + 0.2}]
tap_ring nsd nsc $nring_x0 $nring_y0 $nring_x1 $nring_y1

# GATES
# vbp bars over the unit gates on each side of the empty slot, the diode's drain and the
# vbp dummies' strips up into the left one
set pad_y0 [expr {$row_y + 4.515}]
set pad_y1 [expr {$row_y + 4.745}]
set strip_top [expr {$row_y + 4.2}]
set vbp_x [strip 9.5]
rect m1 [gate_pad 1] $pad_y0 [expr {$vbp_x + 0.21}] $pad_y1
foreach k {7 8 9} {
    vstrap m1 [strip $k] $strip_top $pad_y1 0.23
}
rect m1 [gate_pad 11] $pad_y0 [expr {[gate_pad 15] + 0.96}] $pad_y1

# dummy gates to their outer strips
rect m1 [expr {[strip 0] - 0.115}] $pad_y0 [expr {[gate_pad 0] + 0.96}] $pad_y1
vstrap m1 [strip 0] $strip_top $pad_y1 0.23
rect m1 [expr {[strip 10] - 0.115}] $pad_y0 [expr {[gate_pad 10] + 0.96}] $pad_y1
vstrap m1 [strip 10] $strip_top $pad_y1 0.23
rect m1 [gate_pad 16] $pad_y0 [expr {[strip 17] + 0.115}] $pad_y1
vstrap m1 [strip 17] $strip_top $pad_y1 0.23

# SOURCES AND DRAINS
set stack_y [expr {$row_y + 0.75}]
set bank_y [expr {$row_y + 1.55}]
set vdd_y [expr {$row_y + 3.2}]

hstrap m2 [expr {[strip 2] - 0.3}] [expr {[strip 17] + 0.3}] $bank_y 0.5
foreach k {2 4 12 14 16 17} {
    via1 [strip $k] $bank_y
}
hstrap m2 $nring_x0 $nring_x1 $vdd_y 0.5
foreach k {0 1 3 5 10 11 13 15} {
    via1 [strip $k] $vdd_y
}
via1 [expr {$nring_x0 + 0.205}] $vdd_y
via1 [expr {$nring_x1 - 0.205}] $vdd_y

# bank and stack straight down to the bottom edge
vstrap m2 [strip 4] 0 $bank_y 0.3
via1 [strip 6] $stack_y
vstrap m2 [strip 6] 0 $stack_y 0.3

# RESISTOR
# XRC is eight strips of 12.5 um in series, with a dummy strip on vss above and below.
# Each strip is its own device, since the generator's snake extracts a U with the wrong
# length. Turned, the strips run along x, and strip j (0 at the bottom) is centred
# 0.175 + 0.83 j above the lower-left corner.
set rring_x0 $nring_x0
set rring_x1 $nring_x1
set rring_y0 [expr {$nring_y1 + 0.4}]
set res_length 16.66  ;# poly of a 12.5 um strip with both heads
set res_height [expr {9 * 0.83 + 0.35}]
set res_x [expr {($rring_x0 + $rring_x1 - $res_length) / 2.0}]
set res_y [expr {$rring_y0 + 0.91}]
set rring_y1 [expr {$res_y + $res_height + 0.91}]

place_across XRC sky130_fd_pr__res_high_po_0p35 $res_x $res_y l 12.5 nx 10
tap_ring psd psc $rring_x0 $rring_y0 $rring_x1 $rring_y1

proc res_y {j} {
    global res_y
    return [expr {$res_y + 0.175 + $j * 0.83}]
}

# end pads run 0.03 to 2.135 um in from each end of the poly
set left_x0 [expr {$res_x + 0.03}]
set right_x1 [expr {$res_x + $res_length - 0.03}]
set via_x [expr {$res_x + $res_length - 1.3}]

# jumpers: 8-7, 6-5, 4-3, 2-1 at the left ends, 7-6, 5-4, 3-2 at the right ends
foreach {upper lower} {8 7 6 5 4 3 2 1} {
    rect m1 $left_x0 [expr {[res_y $lower] - 0.125}] [expr {$left_x0 + 0.5}] [expr {[res_y $upper] + 0.125}]
}
foreach {upper lower} {7 6 5 4 3 2} {
    rect m1 [expr {$right_x1 - 0.5}] [expr {[res_y $lower] - 0.125}] $right_x1 [expr {[res_y $upper] + 0.125}]
}

# dummy strips, both ends to the ring
foreach x0 [list $left_x0 [expr {$right_x1 - 0.5}]] {
    rect m1 $x0 [expr {$rring_y0 + 0.2}] [expr {$x0 + 0.5}] [expr {[res_y 0] + 0.125}]
    rect m1 $x0 [expr {[res_y 9] - 0.125}] [expr {$x0 + 0.5}] [expr {$rring_y1 - 0.2}]
}

# VBP
# one metal3 line along the top edge, fed from the gate bars at the empty slot
# and from the resistor's upper active strip
set top_y [expr {$rring_y1 - 0.2}]
set vbp_y [expr {$row_y + 4.63}]
via_stack $vbp_x $vbp_y
set bar_x [expr {[gate_pad 11] + 0.48}]
hstrap m2 $vbp_x $bar_x $vbp_y 0.42
via1 $bar_x $vbp_y
vstrap m3 $vbp_x $vbp_y $rring_y1 0.4
via_stack $via_x [res_y 8]
vstrap m3 $via_x [res_y 8] $rring_y1 0.4
hstrap m3 0 $block_x1 $top_y 0.4

# VBC
via_stack $via_x [res_y 1]
hstrap m3 $via_x $block_x1 [res_y 1] 0.4

# LABELS
pin vdd m1 $nring_x0 [expr {$row_y + 1.0}] [expr {$nring_x0 + 0.41}] [expr {$row_y + 2.0}]
pin vss m1 $rring_x0 [expr {[res_y 4] - 0.5}] [expr {$rring_x0 + 0.41}] [expr {[res_y 4] + 0.5}]
pin vbp m3 0 [expr {$top_y - 0.2}] $block_x1 [expr {$top_y + 0.2}]
pin vbc m3 [expr {$block_x1 - 0.4}] [expr {[res_y 1] - 0.2}] $block_x1 [expr {[res_y 1] + 0.2}]
pin bank m2 [expr {[strip 4] - 0.15}] 0 [expr {[strip 4] + 0.15}] 0.4
pin stack m2 [expr {[strip 6] - 0.15}] 0 [expr {[strip 6] + 0.15}] 0.4

end_cell thabu_bias
