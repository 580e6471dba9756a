source [file join [file dirname [info script]] common.tcl]

begin_cell thabu_input

# PLACEMENT
# Pair rows are nf 8 devices of 15 um fingers. A unit is two fingers around one drain:
# row 1 (top) is A B B A and row 2 is B A A B, with A = XM1 (inn, mirror) and B = XM2 (inp, first).
set pitch 2.29
set dummy_left_x 0.0
set row_x [expr {$dummy_left_x + 2.88}]
set dummy_right_x [expr {$row_x + 18.91}]
set center [expr {$row_x + 4 * $pitch + 0.325}]
set mirror_x [expr {$center - 11.595}]
set mirror_y 0.0
set row2_y [expr {$mirror_y + 9.37}]
set row1_y [expr {$row2_y + 18.08}]
set tail_units 12
set tail_x [expr {$center - (($tail_units + 2) * 1.29 + 0.65) / 2.0}]
set tail_y [expr {$row1_y + 17.19}]

# Metal1 on each strip covers only its own bus, because full strips add about 0.4 fF per finger
# between gate and drain. Drains are the odd strips (viasrc) and tail the even ones (viadrn).
place XROW1 sky130_fd_pr__pfet_01v8_lvt $row_x $row1_y w 15 l 2 nf 8 topc 0 botc 1 viasrc +25 viadrn -15
place XROW2 sky130_fd_pr__pfet_01v8_lvt $row_x $row2_y w 15 l 2 nf 8 topc 1 botc 0 viasrc -25 viadrn +15
place XDUM1L sky130_fd_pr__pfet_01v8_lvt $dummy_left_x $row1_y w 15 l 2 nf 1 topc 0 botc 1
place XDUM1R sky130_fd_pr__pfet_01v8_lvt $dummy_right_x $row1_y w 15 l 2 nf 1 topc 0 botc 1
place XDUM2L sky130_fd_pr__pfet_01v8_lvt $dummy_left_x $row2_y w 15 l 2 nf 1 topc 1 botc 0
place XDUM2R sky130_fd_pr__pfet_01v8_lvt $dummy_right_x $row2_y w 15 l 2 nf 1 topc 1 botc 0

# The end fingers of the tail row and fingers 0 and 9 of the mirror are the dummies.
place XTAIL sky130_fd_pr__pfet_01v8 $tail_x $tail_y w 4 l 1 nf [expr {$tail_units + 2}] topc 1 botc 0
place XMIRROR sky130_fd_pr__nfet_01v8_lvt $mirror_x $mirror_y w 5.5 l 2 nf 10 topc 0 botc 1 viasrc +40 viadrn -50

# WELL AND TAPS
set well_x0 -1.1
set well_x1 [expr {2 * $center + 1.1}]
rect nwell [expr {$well_x0 - 0.3}] [expr {$row2_y - 1.2}] [expr {$well_x1 + 0.3}] [expr {$tail_y + 6.3}]
tap_ring nsd nsc $well_x0 [expr {$row2_y - 0.9}] $well_x1 [expr {$tail_y + 6.0}] 0.6
tap_ring psd psc -0.33 [expr {$mirror_y - 1.1}] [expr {2 * $center + 0.33}] [expr {$mirror_y + 7.17}] 0.6

# PAIR STRIPS
# strip centres of the pair rows, k = 0 to 8
proc pair_strip {k} {
    global row_x pitch
    return [expr {$row_x + 0.325 + $k * $pitch}]
}

set row1_edge [expr {$row1_y + 0.5}]
set row2_edge [expr {$row2_y + 15.31}]
set row1_first [expr {$row1_edge + 1.3}]
set row1_mirror [expr {$row1_edge + 2.8}]
set row1_tail [expr {$row1_edge + 13.8}]
set row2_mirror [expr {$row2_edge - 1.3}]
set row2_first [expr {$row2_edge - 2.8}]
set row2_tail [expr {$row2_edge - 13.8}]

foreach y [list $row1_tail $row2_tail] {
    hstrap m2 [expr {[pair_strip 0] - 0.3}] [expr {[pair_strip 8] + 0.3}] $y 0.6
    foreach k {0 2 4 6 8} {
        via1 [pair_strip $k] $y
    }
}
foreach {y outer} [list $row1_mirror 1 $row1_first 0 $row2_first 1 $row2_mirror 0] {
    if {$outer} {
        set strips {1 7}
    } else {
        set strips {3 5}
    }
    hstrap m2 [expr {[pair_strip [lindex $strips 0]] - 0.3}] [expr {[pair_strip [lindex $strips 1]] + 0.3}] $y 0.6
    foreach k $strips {
        via1 [pair_strip $k] $y
    }
}

# GATE CHANNEL
# inp runs on the lower bus and inn on the upper one. Each row reaches its near bus from the
# outer units and its far bus from the inner units, so both inputs see the same stubs and crossings.
set pad2_top [expr {$row2_y + 15.745}]
set pad1_bottom [expr {$row1_y + 0.065}]
set inp_y [expr {$row2_y + 16.445}]
set inn_y [expr {$row2_y + 17.445}]
set exit_left -1.6
set exit_right [expr {2 * $center + 1.6}]

foreach {y bottom top} [list $row2_y 15.515 15.745 $row1_y 0.065 0.295] {
    foreach unit {0 1 2 3} {
        set x0 [expr {$row_x + 0.49 + 2 * $unit * $pitch}]
        rect m1 $x0 [expr {$y + $bottom}] [expr {$x0 + 4.25}] [expr {$y + $top}]
    }
}

hstrap m2 $exit_left [expr {[pair_strip 7] + 0.3}] $inn_y 0.5
hstrap m2 [expr {[pair_strip 1] - 0.3}] $exit_right $inp_y 0.5

foreach unit {0 3} {
    set x [pair_strip [expr {2 * $unit + 1}]]
    vstrap m1 $x $pad2_top $inp_y 0.44
    via1 $x $inp_y
    vstrap m1 $x $inn_y $pad1_bottom 0.44
    via1 $x $inn_y
}
foreach {unit side} {1 -1 2 1} {
    set x [pair_strip [expr {2 * $unit + 1}]]
    set x2 [expr {$x + 1.7 * $side}]
    set x1 [expr {$x - 1.7 * $side}]
    vstrap m1 $x2 $pad2_top $inn_y 0.44
    via1 $x2 $inn_y
    vstrap m1 $x1 $inp_y $pad1_bottom 0.44
    via1 $x1 $inp_y
}

# PAIR DUMMIES
foreach x [list $dummy_left_x $dummy_right_x] {
    rect m1 [expr {$x + 0.21}] [expr {$row1_y + 0.065}] [expr {$x + 2.73}] [expr {$row1_y + 0.6}]
    rect m1 [expr {$x + 0.21}] [expr {$row2_y + 15.2}] [expr {$x + 2.73}] [expr {$row2_y + 15.745}]
}
foreach y [list [expr {$row1_y + 0.065}] [expr {$row2_y + 15.2}]] {
    rect m1 [expr {$well_x0 + 0.05}] $y [expr {$dummy_left_x + 0.44}] [expr {$y + 0.545}]
    rect m1 [expr {$dummy_right_x + 2.5}] $y [expr {$well_x1 - 0.05}] [expr {$y + 0.545}]
}

# TAIL ROW
proc tail_strip {k} {
    global tail_x
    return [expr {$tail_x + 0.325 + $k * 1.29}]
}
set tail_bus [expr {$tail_y + 1.1}]
set vdd_bus [expr {$tail_y + 3.1}]

hstrap m2 [expr {[pair_strip 0] - 0.3}] [expr {[pair_strip 8] + 0.3}] $tail_bus 0.6
for {set k 2} {$k <= $tail_units} {incr k 2} {
    via1 [tail_strip $k] $tail_bus
}
hstrap m2 [expr {$well_x0 + 0.05}] [expr {$well_x1 - 0.05}] $vdd_bus 0.6
via1 [tail_strip 0] $vdd_bus
for {set k 1} {$k <= $tail_units + 2} {incr k 2} {
    via1 [tail_strip $k] $vdd_bus
}
via1 [tail_strip [expr {$tail_units + 2}]] $vdd_bus
via1 [expr {$well_x0 + 0.3}] $vdd_bus
via1 [expr {$well_x1 - 0.3}] $vdd_bus

# vbp bar over the gate contacts of the units, dummy gates to their outer strips
set pad_y0 [expr {$tail_y + 4.515}]
set pad_y1 [expr {$tail_y + 4.745}]
set last [expr {$tail_units + 1}]
set edge [expr {$tail_units + 2}]
rect m1 [expr {$tail_x + 0.49 + 1.29}] $pad_y0 [expr {$tail_x + 1.45 + $tail_units * 1.29}] $pad_y1
rect m1 [expr {$tail_x + 0.21}] $pad_y0 [expr {$tail_x + 1.45}] $pad_y1
rect m1 [expr {$tail_x + 0.21}] [expr {$tail_y + 4.2}] [expr {$tail_x + 0.44}] $pad_y1
rect m1 [expr {$tail_x + 0.49 + $last * 1.29}] $pad_y0 [expr {$tail_x + 0.44 + $edge * 1.29}] $pad_y1
rect m1 [expr {$tail_x + 0.21 + $edge * 1.29}] [expr {$tail_y + 4.2}] [expr {$tail_x + 0.44 + $edge * 1.29}] $pad_y1

# tail down to both pair rows
foreach k {0 8} {
    set x [pair_strip $k]
    vstrap m3 $x $row2_tail $tail_bus 0.5
    via2 $x $tail_bus
    via2 $x $row1_tail
    via2 $x $row2_tail
}

# MIRROR
proc mirror_strip {k} {
    global mirror_x pitch
    return [expr {$mirror_x + 0.145 + $k * $pitch}]
}
set mirror_first [expr {$mirror_y + 4.9}]
set mirror_mirror [expr {$mirror_y + 3.7}]
set mirror_vss [expr {$mirror_y + 1.5}]

hstrap m2 [expr {[mirror_strip 4] - 0.3}] [expr {[mirror_strip 6] + 0.3}] $mirror_first 0.6
via1 [mirror_strip 4] $mirror_first
via1 [mirror_strip 6] $mirror_first
hstrap m2 [expr {[mirror_strip 2] - 0.3}] [expr {[mirror_strip 8] + 0.3}] $mirror_mirror 0.6
via1 [mirror_strip 2] $mirror_mirror
via1 [mirror_strip 8] $mirror_mirror
hstrap m2 -0.28 [expr {2 * $center + 0.28}] $mirror_vss 0.6
foreach k {0 1 3 5 7 9 10} {
    via1 [mirror_strip $k] $mirror_vss
}
via1 -0.03 $mirror_vss
via1 [expr {2 * $center + 0.03}] $mirror_vss

# gate bar under fingers 1 to 8, joined to the diode drains; dummy gates to the outer strips
set pad_y0 [expr {$mirror_y + 0.05}]
set pad_y1 [expr {$mirror_y + 0.28}]
rect m1 [expr {$mirror_x + 0.31 + $pitch}] $pad_y0 [expr {$mirror_x + 2.27 + 8 * $pitch}] $pad_y1
foreach k {0 2 8 10} {
    vstrap m1 [mirror_strip $k] $pad_y0 [expr {$mirror_y + 4.0}] 0.23
}
rect m1 [expr {$mirror_x + 0.03}] $pad_y0 [expr {$mirror_x + 2.27}] $pad_y1
rect m1 [expr {$mirror_x + 0.31 + 9 * $pitch}] $pad_y0 [expr {$mirror_x + 0.26 + 10 * $pitch}] $pad_y1

# DRAINS
# first and mirror drop from row 1 to the mirror side by side, one finger pitch apart.
# Both drops cross the whole of each row, so inp's and inn's fingers under them see
# the same drain metal over their gates.
set mirror_drop [expr {$center - $pitch / 2.0}]
set first_drop [expr {$center + $pitch / 2.0}]
foreach x [list $mirror_drop $first_drop] {
    vstrap m3 $x [expr {$mirror_mirror - 0.25}] [expr {$row1_y + 15.31}] 0.5
}
foreach y [list $row1_mirror $row2_mirror $mirror_mirror] {
    via2 $mirror_drop $y
}
foreach y [list $row1_first $row2_first $mirror_first] {
    via2 $first_drop $y
}

# LABELS
pin vdd m1 [expr {$well_x0 + 0.3}] [expr {$row2_y + 5.0}]
pin vss m1 -0.08 [expr {$mirror_y + 3.0}]
pin vbp m1 $center [expr {$tail_y + 4.63}]
pin inp m2 [expr {$exit_right - 0.2}] $inp_y
pin inn m2 [expr {$exit_left + 0.2}] $inn_y
pin first m3 $first_drop [expr {$row2_y - 2.0}]
pin mirror m3 $mirror_drop [expr {$row2_y - 2.0}]
pin tail m3 [pair_strip 0] [expr {$row1_y - 1.0}]

end_cell thabu_input
