source [file join [file dirname [info script]] common.tcl]

foreach leaf {thabu_input thabu_output thabu_bias thabu_miller thabu_switch} {
    gds read $leaf.gds
}

begin_cell thabu

proc leaf {cell instance x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $instance
    select clear
}

# port label on a shape of the top cell, made a port in the order of the schematic
proc port_pin {name layer x0 y0 x1 y1} {
    pin $name $layer $x0 $y0 $x1 $y1
    port make
}

# RINGS
# The p-tap ring on vss outside, the vdd ring on metal1 inside it; leaves start at band.
# The tap ring sits ring_in inside the edge, so that its implant and well stay within the
# macro's box.
set band 2.0
set input_gap 0.4
set output_gap 0.3
set input_width 27.93
set bias_width 26.2
set output_width 18.71
set output_left 4.01
set inner_w [expr {$input_width + $input_gap + $bias_width + $output_gap + $output_width}]
set inner_h 85.1
set width [expr {$inner_w + 2 * $band}]
set height [expr {$inner_h + 2 * $band}]
set ring_in 0.13
set vss_mid [expr {$ring_in + 0.3}]
set vdd_x0 0.9
set vdd_x1 1.6

tap_ring psd psc $ring_in $ring_in [expr {$width - $ring_in}] [expr {$height - $ring_in}] 0.6
rect metal1 $vdd_x0 $vdd_x0 [expr {$width - $vdd_x0}] $vdd_x1
rect metal1 $vdd_x0 [expr {$height - $vdd_x1}] [expr {$width - $vdd_x0}] [expr {$height - $vdd_x0}]
rect metal1 $vdd_x0 $vdd_x0 $vdd_x1 [expr {$height - $vdd_x0}]
rect metal1 [expr {$width - $vdd_x1}] $vdd_x0 [expr {$width - $vdd_x0}] [expr {$height - $vdd_x0}]

# FLOORPLAN
# input stage top left over the Miller network, bias row top middle, switches under it
# beside the Miller network, output stage the full height on the right
set miller_x [expr {$band + 0.125}]
set miller_y $band
set input_x [expr {$band + 1.6}]
set input_y [expr {$band + $inner_h - 50.94}]
set bias_x [expr {$band + $input_width + $input_gap}]
set bias_y [expr {$band + $inner_h - 18.25}]
set output_x [expr {$bias_x + $bias_width + $output_gap + $output_left}]
set output_y [expr {$band + 2.6}]
set switch_x [expr {$band + 31.425}]
set switch_y [expr {$band + 33.0}]

leaf thabu_miller Xmiller $miller_x $miller_y
leaf thabu_input Xinput $input_x $input_y
leaf thabu_bias Xbias $bias_x $bias_y
leaf thabu_output Xoutput $output_x $output_y
leaf thabu_switch Xswitch $switch_x $switch_y

# the bias row's well joined to the input stage's and the load array's, all on vdd, across
# gaps narrower than the well spacing
rect nwell [expr {$input_x + 26.13}] $bias_y $bias_x [expr {$bias_y + 8.285}]
rect nwell [expr {$bias_x + $bias_width}] $bias_y [expr {$output_x - $output_left}] [expr {$bias_y + 8.285}]

array set origin [list \
    miller [list $miller_x $miller_y] input [list $input_x $input_y] bias [list $bias_x $bias_y] \
    output [list $output_x $output_y] switch [list $switch_x $switch_y]]

# a point of a leaf, in the coordinates of its own script, placed in the macro
proc x_of {leaf x} {
    global origin
    return [expr {[lindex $origin($leaf) 0] + $x}]
}

proc y_of {leaf y} {
    global origin
    return [expr {[lindex $origin($leaf) 1] + $y}]
}

# FIRST
# One metal3 lane in the gap under the input stage joins the pair's drain, the Miller
# network's resistor and the Rz switch; it then drops under the switches, clear of the Miller
# plate, and runs along the bottom to the driver's gate. No stage or out metal runs beside it.
set first_y [expr {$band + 31.2}]
set first_drop [x_of switch 2.7]
set first_riser [expr {$band + 27.0}]
set first_input [x_of input 13.51]
set bottom_y [expr {$band + 0.2}]

vstrap metal3 $first_input [expr {$first_y - 0.15}] [y_of input 3.6] 0.5
hstrap metal3 [expr {$first_input - 0.25}] [expr {$first_drop + 0.15}] $first_y 0.3
vstrap metal3 [x_of miller 22.935] [y_of miller 30.0] [expr {$first_y + 0.15}] 0.42
vstrap metal3 $first_drop [expr {$bottom_y - 0.2}] [expr {$first_y + 0.15}] 0.3
hstrap metal3 [expr {$first_drop - 0.15}] [x_of output 4.515] $bottom_y 0.4

set switch_first [y_of switch 7.1]
vstrap metal3 $first_riser [expr {$first_y - 0.15}] [expr {$switch_first + 0.15}] 0.3
hstrap metal3 [expr {$first_riser - 0.15}] [expr {$band + 31.2}] $switch_first 0.3
via2 [expr {$band + 31.0}] $switch_first
hstrap metal2 [expr {$band + 30.75}] [x_of switch 0.3] $switch_first 0.26

# MIRROR
set mirror_y [expr {$band + 32.2}]
set mirror_input [x_of input 11.22]
set mirror_riser [expr {$band + 27.8}]
set switch_mirror [y_of switch 6.55]

vstrap metal3 $mirror_input $mirror_y [y_of input 3.6] 0.5
via2 $mirror_input $mirror_y
hstrap metal2 $mirror_input [expr {$mirror_riser + 0.15}] $mirror_y 0.3
vstrap metal2 $mirror_riser [expr {$mirror_y - 0.15}] [expr {$switch_mirror + 0.13}] 0.3
hstrap metal2 [expr {$mirror_riser - 0.15}] [x_of switch 0.3] $switch_mirror 0.26

# RMID AND TAP
set rmid_riser [expr {$band + 28.6}]
set switch_rmid [y_of switch 3.3]
hstrap metal2 [x_of miller 25.5] [expr {$rmid_riser + 0.15}] [y_of miller 27.655] 0.44
vstrap metal2 $rmid_riser [y_of miller 27.435] [expr {$switch_rmid + 0.13}] 0.3
hstrap metal2 [expr {$rmid_riser - 0.15}] [x_of switch 0.3] $switch_rmid 0.26

set tap_riser [expr {$band + 29.4}]
set tap_via [expr {$band + 30.7}]
set switch_tap [y_of switch 1.7]
hstrap metal4 [x_of miller 25.4] [expr {$tap_riser + 0.3}] [y_of miller 26.655] 0.6
vstrap metal4 $tap_riser [y_of miller 26.355] [expr {$switch_tap + 0.25}] 0.6
hstrap metal4 [expr {$tap_riser - 0.3}] [expr {$tap_via + 0.25}] $switch_tap 0.5
via3 $tap_via $switch_tap
via2 $tap_via $switch_tap
hstrap metal2 $tap_via [x_of switch 0.3] $switch_tap 0.26

# STAGE
# The Miller plate reaches the stage bus on metal4, under the switches and over first's drop;
# the switch's stage pin comes down beside the switches to meet it.
set stage_x [expr {$band + 48.0}]
set stage_lane [expr {$band + 23.6}]
set stage_bus [y_of output 22.8]

hstrap metal4 [x_of miller 25.21] [expr {$stage_x + 0.25}] $stage_lane 0.6
via3 $stage_x $stage_lane
via2 $stage_x $stage_lane
rect metal2 [x_of switch 15.2] [y_of switch 3.97] [expr {$stage_x + 0.15}] [y_of switch 6.23]
vstrap metal2 $stage_x [expr {$stage_lane - 0.25}] [y_of switch 6.23] 0.3
rect metal2 [expr {$stage_x - 0.15}] [y_of output 22.3] [x_of output 2.5] [y_of output 23.3]

# BIAS LINES
# vbp leaves the bias row's top strip for the tail and the load array, and enters the row
# from below for the switches' clamp and bank joins.
set vbp_input_x [x_of input 13.06]
set vbp_input_y [y_of input 49.27]
narrow_via1 $vbp_input_x $vbp_input_y
via2 $vbp_input_x $vbp_input_y
hstrap metal3 [expr {$vbp_input_x - 0.25}] [x_of bias 0.4] $vbp_input_y 0.4
vstrap metal3 [x_of bias 0.2] [expr {$vbp_input_y - 0.2}] [y_of bias 18.125] 0.4
rect metal3 [x_of bias 25.8] [y_of output 81.8] [x_of output 2.0] [y_of bias 18.125]

set vbp_switch_y [expr {$band + 55.5}]
set vbp_bias_x [x_of bias 14.39]
vstrap metal2 [x_of switch 13.735] [y_of switch 18.0] [expr {$vbp_switch_y + 0.25}] 0.28
via2 [x_of switch 13.735] $vbp_switch_y
hstrap metal3 [expr {$vbp_bias_x - 0.21}] [x_of switch 13.985] $vbp_switch_y 0.4
vstrap metal3 $vbp_bias_x [expr {$vbp_switch_y - 0.2}] [y_of bias 6.3] 0.42

set vbc_x [x_of output -3.63]
rect metal3 [x_of bias 25.8] [y_of bias 10.19] [expr {$vbc_x + 0.2}] [y_of bias 10.61]
vstrap metal3 $vbc_x [y_of output 39.81] [y_of bias 10.61] 0.4

# bank on metal2, stack on metal3 where the two cross
set bank_y [expr {$band + 57.0}]
set bank_x [x_of bias 7.295]
vstrap metal2 [x_of switch 12.735] [y_of switch 18.0] [expr {$bank_y + 0.15}] 0.26
hstrap metal2 [expr {$bank_x - 0.15}] [x_of switch 12.865] $bank_y 0.3
vstrap metal2 $bank_x [expr {$bank_y - 0.15}] [y_of bias 0.4] 0.3

set stack_y [expr {$band + 54.0}]
set stack_x [x_of bias 9.875]
vstrap metal2 [x_of switch 4.275] [y_of switch 18.0] [expr {$stack_y + 0.25}] 0.26
via2 [x_of switch 4.275] $stack_y
hstrap metal3 [x_of switch 4.025] [expr {$stack_x + 0.25}] $stack_y 0.4
vstrap metal3 $stack_x $stack_y [expr {$bias_y - 0.35}] 0.4
via2 $stack_x [expr {$bias_y - 0.35}]
vstrap metal2 $stack_x [expr {$bias_y - 0.6}] [y_of bias 0.4] 0.3

# SUPPLIES
# The input stage's n-tap ring carries vdd to the bias row; the switches take vdd from the
# bias row and vss from the Miller network's ring.
foreach y {15.0 40.0} {
    rect metal1 [expr {$vdd_x1 - 0.2}] [y_of input [expr {$y - 0.5}]] [x_of input -0.6] [y_of input [expr {$y + 0.5}]]
}
foreach x {3.4 18.4} {
    rect metal1 [x_of input [expr {$x - 0.5}]] [y_of input 50.3] [x_of input [expr {$x + 0.5}]] [expr {$height - $vdd_x1 + 0.2}]
}
rect metal1 [x_of input 25.4] [y_of bias 2.65] [x_of bias 0.5] [y_of bias 3.65]

rect metal2 $ring_in [y_of input 1.2] [x_of input 0.0] [y_of input 1.8]
via1 $vss_mid [y_of input 1.5]

rect metal2 $ring_in [y_of miller 26.7] [x_of miller 0.45] [y_of miller 27.3]
via1 $vss_mid [y_of miller 27.0]
via1 [x_of miller 0.205] [y_of miller 27.0]

set switch_vdd [x_of switch 9.0]
narrow_via1 $switch_vdd [y_of switch 17.305]
vstrap metal2 $switch_vdd [y_of switch 17.15] [expr {[y_of switch 18.375] + 0.6}] 0.26
via1 $switch_vdd [expr {[y_of switch 18.375] + 0.5}]
vstrap metal1 $switch_vdd [expr {[y_of switch 18.375] + 0.28}] [y_of bias 1.0] 0.44

rect metal1 [expr {$band + 26.2}] [y_of switch 0.3] [x_of switch 0.3] [y_of switch 0.9]
rect metal1 [expr {$band + 26.2}] [y_of miller 29.97] [expr {$band + 26.8}] [y_of switch 0.9]
rect metal1 [x_of miller 25.4] [y_of miller 29.97] [expr {$band + 26.8}] [y_of miller 30.38]

via1 [x_of bias 1.0] [y_of bias 17.92]
vstrap metal2 [x_of bias 1.0] [y_of bias 17.7] [expr {$height - $ring_in}] 0.44
via1 [x_of bias 1.0] [expr {$height - $vss_mid}]

foreach y {40.0 70.0} {
    rect metal1 [x_of output 14.1] [y_of output $y] [expr {$width - $vdd_x1 + 0.2}] [y_of output [expr {$y + 1.0}]]
}
foreach x {2.0 10.0} {
    rect metal1 [x_of output $x] [y_of output 81.5] [x_of output [expr {$x + 1.0}]] [expr {$height - $vdd_x1 + 0.2}]
}
foreach y {7.4 15.4} {
    set strap [y_of output $y]
    hstrap metal2 [x_of output 11.375] [expr {$width - $ring_in}] $strap 1.3
    foreach dy {-0.43 0 0.43} {
        via1 [x_of output 11.595] [expr {$strap + $dy}]
        via1 [expr {$width - $vss_mid}] [expr {$strap + $dy}]
    }
}

set iref_x [x_of bias 11.0]

# EDGE SHIELDS
# Grounded metal3 over the tap ring keeps a neighbour's metal3 along the macro's edge off
# first's bottom lane and off vbp's top strip; the top one opens for iref.
proc edge_shield {x0 x1 y vias} {
    hstrap metal3 $x0 $x1 $y 0.6
    foreach x $vias {
        via_stack $x $y
    }
}
edge_shield [expr {$first_drop - 1.0}] [x_of output 6.5] $vss_mid \
    [list $first_drop [expr {$band + 48.0}] [x_of output 5.0]]
set top_shield [expr {$height - $vss_mid}]
edge_shield [x_of input 12.0] [expr {$iref_x - 1.1}] $top_shield [list [x_of input 13.0] [x_of input 27.0]]
edge_shield [expr {$iref_x + 1.1}] [x_of output 12.0] $top_shield [list [expr {$iref_x + 3.0}] [x_of output 10.5]]

# PORTS
# Every port on the macro's edge: supplies and iref on top, the inputs on the left on metal3,
# the logic pins and out at the bottom under the switches, each logic pin on a metal2 track.
set top_vdd_x 5.0
rect metal2 [expr {$top_vdd_x - 1.5}] [expr {$height - $vdd_x1}] [expr {$top_vdd_x + 1.5}] $height
foreach dx {-1 0 1} {
    via1 [expr {$top_vdd_x + $dx}] [expr {$height - ($vdd_x0 + $vdd_x1) / 2.0}]
}
port_pin vdd metal2 [expr {$top_vdd_x - 1.5}] [expr {$height - 0.4}] [expr {$top_vdd_x + 1.5}] $height
rect metal1 10.0 [expr {$height - $ring_in - 0.6}] 13.0 $height
port_pin vss metal1 10.0 [expr {$height - 0.4}] 13.0 $height

set inp_y [y_of input 25.815]
set inn_y [y_of input 26.815]
set input_end [x_of input 5.5]
set input_via [expr {$band + 0.3}]
foreach y [list $inp_y $inn_y] {
    hstrap metal3 0 [expr {$input_via + 0.25}] $y 0.5
    via2 $input_via $y
    hstrap metal2 [expr {$input_via - 0.25}] $input_end $y 0.5
}
port_pin inp metal3 0 [expr {$inp_y - 0.25}] 0.4 [expr {$inp_y + 0.25}]
port_pin inn metal3 0 [expr {$inn_y - 0.25}] 0.4 [expr {$inn_y + 0.25}]

rect metal2 [x_of switch 13.465] 0 [x_of switch 14.685] [y_of switch 0.3]
port_pin out metal2 [x_of switch 13.465] 0 [x_of switch 14.685] 0.4

rect metal3 [expr {$iref_x - 0.3}] [y_of bias 17.8] [expr {$iref_x + 0.3}] $height
port_pin iref metal3 [expr {$iref_x - 0.3}] [expr {$height - 0.4}] [expr {$iref_x + 0.3}] $height

set jog_y 1.25
foreach {name x} {en 9.95 fast 12.015 boost 6.3} {
    set x [x_of switch $x]
    set track [expr {0.23 + 0.46 * round(($x - 0.23) / 0.46)}]
    vstrap metal2 $x [expr {$jog_y - 0.2}] [y_of switch 0.3] 0.26
    hstrap metal2 [expr {min($x, $track) - 0.13}] [expr {max($x, $track) + 0.13}] $jog_y 0.4
    vstrap metal2 $track 0 [expr {$jog_y + 0.2}] 0.26
    port_pin $name metal2 [expr {$track - 0.13}] 0 [expr {$track + 0.13}] 0.4
}

end_cell thabu
