source [file join [file dirname [info script]] common.tcl]

begin_cell thabu_output

# DRIVER
# Ten fingers of 20 um at L = 0.75 um, 1.04 um apart (L + 0.29 um). The end fingers are
# dummies on vss and the inner eight are XM6, with sources on strips 1, 3, 5, 7 and 9 and
# drains on 2, 4, 6 and 8. The generator's own drains are the even strips: metal1 covers
# only the upper 15 % of the drains, so stage keeps away from the gate strap of first at
# the lower end. The sources keep metal1 all along, since li alone would degenerate XM6.
set pitch 1.04
set finger_w 20
place XM6 sky130_fd_pr__nfet_01v8_lvt 0 0 w $finger_w l 0.75 nf 10 topc 0 viadrn -15
set strip0 0.145
set pad0 0.31
set pad_width 0.71
set pad_y1 0.05
set pad_y2 0.28
set strip_y1 0.44
set strip_y2 [expr {$strip_y1 + $finger_w}]
set driver_x2 [expr {10 * $pitch + 0.29}]
set ring_x2 [expr {$driver_x2 + 1.11}]
set ring_y2 [expr {$strip_y2 + 1.47}]

tap_ring psd psc -1.11 -1.41 $ring_x2 $ring_y2
pin vss metal1 -1.11 5.0 -0.70 6.0

# end gates straight to the ring along the strap row, outer strips to the ring near their top
foreach {finger x_ring} [list 0 -0.75 9 [expr {$ring_x2 - 0.36}]] {
    set pad_x [expr {$pad0 + $finger * $pitch}]
    rect metal1 [expr {min($pad_x, $x_ring)}] $pad_y1 [expr {max($pad_x + $pad_width, $x_ring)}] $pad_y2
}
set tie_y1 [expr {$strip_y2 - 3.5}]
set tie_y2 [expr {$strip_y2 - 2.5}]
rect metal1 -0.75 $tie_y1 [expr {$strip0 + 0.115}] $tie_y2
rect metal1 [expr {$strip0 + 10 * $pitch - 0.115}] $tie_y1 [expr {$ring_x2 - 0.36}] $tie_y2

# gate strap, down to the pin on metal3 from below drain 4, which has no metal1 there
rect metal1 [expr {$pad0 + $pitch}] $pad_y1 [expr {$pad0 + 8 * $pitch + $pad_width}] $pad_y2
set first_x [expr {$strip0 + 4 * $pitch}]
via_stack $first_x 0.06
rect metal3 [expr {$first_x - 0.2}] -2.6 [expr {$first_x + 0.2}] 0.2
pin first metal3 [expr {$first_x - 0.2}] -2.6 [expr {$first_x + 0.2}] -2.2

# STAGE
# One short metal2 bus between the two rings joins the driver's drains below it and
# the cascode's drains above it; no stage metal enters the n-well further up.
set stage_y1 [expr {$ring_y2 + 0.39}]
set stage_y2 [expr {$stage_y1 + 1.0}]

# Sources go down to the ring and drains up to the stage bus. Each metal2
# line covers only its own end of the strips, to keep it off the gates.
foreach k {1 3 5 7 9} {
    set x [expr {$strip0 + $k * $pitch}]
    rect metal2 [expr {$x - 0.16}] -1.41 [expr {$x + 0.16}] [expr {$strip_y1 + 2.0}]
    via via1 metal1 metal2 [expr {$x - 0.13}] [expr {$strip_y1 + 0.11}] [expr {$x + 0.13}] [expr {$strip_y1 + 1.97}] 0.03
    via via1 metal1 metal2 [expr {$x - 0.13}] -1.335 [expr {$x + 0.13}] -1.075 0.03
}
foreach k {2 4 6 8} {
    set x [expr {$strip0 + $k * $pitch}]
    rect metal2 [expr {$x - 0.16}] [expr {$strip_y2 - 2.0}] [expr {$x + 0.16}] $stage_y2
    via via1 metal1 metal2 [expr {$x - 0.13}] [expr {$strip_y2 - 1.97}] [expr {$x + 0.13}] [expr {$strip_y2 - 0.11}] 0.03
}

# WELL
# The load array and the cascode row share one n-well and one n-tap ring. The array is
# centred over the driver, and the cascode row between them.
set cy [expr {$stage_y2 + 1.09}]
set ly [expr {$cy + 17.0}]
set lx [expr {$driver_x2 / 2.0 - 8.065}]
set row_width 16.13
set row_pitch 5.0
set top [expr {$ly + 7 * $row_pitch + 4.81}]
set ring_left [expr {$lx - 1.11}]
set ring_right [expr {$lx + $row_width + 1.11}]

rect nwell [expr {$lx - 1.29}] [expr {$cy - 1.09}] [expr {$lx + $row_width + 1.29}] [expr {$top + 1.09}]
tap_ring nsd nsc $ring_left [expr {$cy - 0.91}] $ring_right [expr {$top + 0.91}]
pin vdd metal1 $ring_left [expr {$ly + 20.0}] [expr {$ring_left + 0.41}] [expr {$ly + 21.0}]

# CASCODE
# XM8 is eight fingers of 15 um at L = 0.5 um, 0.79 um apart, with its gates contacted at
# the upper end (vbc). Its drains (stage) are the odd strips 1, 3, 5 and 7, with metal1 on
# their lower 15 % only; its sources (load) are the even strips, with metal1 on their
# upper 15 % only. Stage leaves at the bottom and load at the top, so the cascode row
# stands between stage and everything on vbp. A one-finger dummy on vdd sits at each
# end, on its own diffusion, since a shared strip would put load or stage on a dummy.
set cpitch 0.79
set cwidth [expr {8 * $cpitch + 0.65}]
set dwidth [expr {$cpitch + 0.65}]
set cx [expr {$driver_x2 / 2.0 - $cwidth / 2.0}]
set cstrip0 [expr {$cx + 0.325}]
set cpad0 [expr {$cx + 0.49}]
set cstrip_y1 [expr {$cy + 0.31}]
set cstrip_y2 [expr {$cy + 15.31}]
set cpad_y1 [expr {$cy + 15.515}]
set cpad_y2 [expr {$cy + 15.745}]

place XM8 sky130_fd_pr__pfet_01v8_lvt $cx $cy w 15 l 0.5 nf 8 topc 1 botc 0 viasrc +15 viadrn -15
set dummy_left [expr {$cx - $dwidth}]
set dummy_right [expr {$cx + $cwidth}]
place XC0 sky130_fd_pr__pfet_01v8_lvt $dummy_left $cy w 15 l 0.5 nf 1 topc 1 botc 0
place XC1 sky130_fd_pr__pfet_01v8_lvt $dummy_right $cy w 15 l 0.5 nf 1 topc 1 botc 0

# each dummy's gate and both strips joined at the top, its outer strip to the ring
foreach {x x_ring} [list $dummy_left [expr {$ring_left + 0.36}] $dummy_right [expr {$ring_right - 0.36}]] {
    rect metal1 [expr {$x + 0.21}] $cstrip_y2 [expr {$x + 1.23}] $cpad_y2
    if {$x < $cx} {
        rect metal1 $x_ring [expr {$cy + 7.0}] [expr {$x + 0.44}] [expr {$cy + 8.0}]
    } else {
        rect metal1 [expr {$x + 1.0}] [expr {$cy + 7.0}] $x_ring [expr {$cy + 8.0}]
    }
}

# drains down to the stage bus, across the ring
foreach k {1 3 5 7} {
    set x [expr {$cstrip0 + $k * $cpitch}]
    rect metal2 [expr {$x - 0.16}] $stage_y1 [expr {$x + 0.16}] [expr {$cstrip_y1 + 2.0}]
    via via1 metal1 metal2 [expr {$x - 0.13}] [expr {$cstrip_y1 + 0.11}] [expr {$x + 0.13}] [expr {$cstrip_y1 + 1.97}] 0.03
}
set stage_x1 [expr {min($strip0 + 2 * $pitch, $cstrip0 + $cpitch) - 0.3}]
set stage_x2 [expr {max($strip0 + 8 * $pitch, $cstrip0 + 7 * $cpitch) + 0.3}]
rect metal2 $stage_x1 $stage_y1 $stage_x2 $stage_y2
pin stage metal2 $stage_x1 $stage_y1 $stage_x2 $stage_y2

# gate strap of vbc, out to the pin at the left edge on metal3 from above drain 1,
# whose metal1 stops far below
rect metal1 $cpad0 $cpad_y1 [expr {$cpad0 + 7 * $cpitch + 0.46}] $cpad_y2
set vbc_x [expr {$cstrip0 + $cpitch}]
set vbc_y [expr {($cpad_y1 + $cpad_y2) / 2.0}]
via_stack $vbc_x $vbc_y
rect metal3 $ring_left [expr {$vbc_y - 0.2}] [expr {$vbc_x + 0.2}] [expr {$vbc_y + 0.2}]
pin vbc metal3 $ring_left [expr {$vbc_y - 0.2}] [expr {$ring_left + 0.4}] [expr {$vbc_y + 0.2}]

# sources up to the load bus under the array
set load_y1 [expr {$cy + 16.2}]
set load_y2 [expr {$cy + 16.8}]
foreach k {0 2 4 6 8} {
    set x [expr {$cstrip0 + $k * $cpitch}]
    rect metal2 [expr {$x - 0.16}] [expr {$cstrip_y2 - 2.0}] [expr {$x + 0.16}] $load_y2
    via via1 metal1 metal2 [expr {$x - 0.13}] [expr {$cstrip_y2 - 1.97}] [expr {$x + 0.13}] [expr {$cstrip_y2 - 0.11}] 0.03
}

# LOAD
# Eight rows of twelve 4 um fingers, the unit of the bias diode, 1.29 um apart. The outer
# rows and the end fingers of every row are dummies on vdd, and the inner 6 x 10 fingers
# are the sixty units of XM7. Sources are on the odd strips, drains (load) on the even
# ones from 2 to 10.
set pitch 1.29
set strip0 [expr {$lx + 0.325}]
set pad0 [expr {$lx + 0.49}]
set outer_x1 [expr {$strip0 - 0.115}]
set outer_x2 [expr {$strip0 + 12 * $pitch + 0.115}]

# In the unit rows the drains (even strips) carry metal1 only on their top quarter,
# which keeps load away from the vbp gate strap at their lower end.
for {set row 0} {$row < 8} {incr row} {
    set contacts {}
    if {$row > 0 && $row < 7} {
        set contacts {viadrn -25}
    }
    place XL$row sky130_fd_pr__pfet_01v8 $lx [expr {$ly + $row * $row_pitch}] w 4 l 1 nf 12 topc 0 {*}$contacts
}

# dummy rows, every strip and gate joined to the ring
rect metal1 [expr {$lx - 0.75}] [expr {$ly - 0.55}] [expr {$lx + $row_width + 0.75}] [expr {$ly + 0.55}]
rect metal1 [expr {$lx - 0.75}] [expr {$ly + 7 * $row_pitch + 0.065}] [expr {$lx + $row_width + 0.75}] [expr {$ly + 7 * $row_pitch + 0.55}]

for {set row 1} {$row < 7} {incr row} {
    set y [expr {$ly + $row * $row_pitch}]

    # end fingers to the outer strips, outer strips to the ring
    foreach {finger strip} {0 0 11 12} {
        set pad_x [expr {$pad0 + $finger * $pitch}]
        set strip_x [expr {$strip0 + $strip * $pitch}]
        set x1 [expr {min($pad_x, $strip_x - 0.115)}]
        set x2 [expr {max($pad_x + 0.96, $strip_x + 0.115)}]
        rect metal1 $x1 [expr {$y + 0.065}] $x2 [expr {$y + 0.295}]
        rect metal1 [expr {$strip_x - 0.115}] [expr {$y + 0.065}] [expr {$strip_x + 0.115}] [expr {$y + 4.43}]
    }
    rect metal1 [expr {$lx - 0.75}] [expr {$y + 2.0}] [expr {$outer_x1 + 0.23}] [expr {$y + 3.0}]
    rect metal1 [expr {$outer_x2 - 0.23}] [expr {$y + 2.0}] [expr {$lx + $row_width + 0.75}] [expr {$y + 3.0}]

    # gate strap of the ten units, up to the bias line over the outer sources
    rect metal1 [expr {$pad0 + $pitch}] [expr {$y + 0.065}] [expr {$pad0 + 10 * $pitch + 0.96}] [expr {$y + 0.295}]
    foreach {finger strip} {1 1 10 11} {
        set via_x [expr {$pad0 + $finger * $pitch + 0.48}]
        set line_x [expr {$strip0 + $strip * $pitch}]
        via_stack $via_x [expr {$y + 0.08}]
        rect metal3 [expr {min($via_x, $line_x) - 0.21}] [expr {$y - 0.13}] [expr {max($via_x, $line_x) + 0.21}] [expr {$y + 0.29}]
    }

    foreach k {1 3 5 7 9 11} {
        set x [expr {$strip0 + $k * $pitch}]
        via via1 metal1 metal2 [expr {$x - 0.13}] [expr {$y + 0.6}] [expr {$x + 0.13}] [expr {$y + 4.4}] 0.03
    }
    foreach k {2 4 6 8 10} {
        set x [expr {$strip0 + $k * $pitch}]
        via via1 metal1 metal2 [expr {$x - 0.13}] [expr {$y + 3.4}] [expr {$x + 0.13}] [expr {$y + 4.4}] 0.03
    }
}

# sources up to the vdd bus over the ring, drains down to the load bus
set vdd_y1 [expr {$top + 0.5}]
set vdd_y2 [expr {$top + 1.3}]
rect metal2 $ring_left $vdd_y1 $ring_right $vdd_y2
via via1 metal1 metal2 [expr {$lx - 0.9}] [expr {$top + 0.575}] [expr {$lx + $row_width + 0.9}] [expr {$top + 0.835}] 0.03
foreach k {1 3 5 7 9 11} {
    set x [expr {$strip0 + $k * $pitch}]
    rect metal2 [expr {$x - 0.16}] [expr {$ly + $row_pitch + 0.57}] [expr {$x + 0.16}] $vdd_y2
}
foreach k {2 4 6 8 10} {
    set x [expr {$strip0 + $k * $pitch}]
    rect metal2 [expr {$x - 0.16}] $load_y1 [expr {$x + 0.16}] [expr {$ly + 6 * $row_pitch + 4.43}]
}
set load_x1 [expr {min($strip0 + 2 * $pitch, $cstrip0) - 0.16}]
set load_x2 [expr {max($strip0 + 10 * $pitch, $cstrip0 + 8 * $cpitch) + 0.16}]
rect metal2 $load_x1 $load_y1 $load_x2 $load_y2

# BIAS LINE
set vbp_x1 [expr {$strip0 + $pitch}]
set vbp_x2 [expr {$strip0 + 11 * $pitch}]
foreach x [list $vbp_x1 $vbp_x2] {
    rect metal3 [expr {$x - 0.2}] [expr {$ly + $row_pitch - 0.13}] [expr {$x + 0.2}] [expr {$top + 1.0}]
}
rect metal3 [expr {$vbp_x1 - 0.2}] [expr {$top + 0.6}] [expr {$vbp_x2 + 0.2}] [expr {$top + 1.0}]
pin vbp metal3 [expr {$vbp_x1 - 0.2}] [expr {$top + 0.6}] [expr {$vbp_x2 + 0.2}] [expr {$top + 1.0}]

end_cell thabu_output
