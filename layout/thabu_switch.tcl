source [file join [file dirname [info script]] common.tcl]

# SMALL DEVICES
# One-finger devices at L = 0.15 um have a gate pad at each end whose metal1 is under the
# minimum area, so both pads grow by 0.09 um away from the channel.
proc nmos {name x y w} {
    place $name sky130_fd_pr__nfet_01v8 $x $y w $w l 0.15 nf 1
    rect metal1 [expr {$x + 0.22}] [expr {$y - 0.04}] [expr {$x + 0.51}] [expr {$y + 0.28}]
    rect metal1 [expr {$x + 0.22}] [expr {$y + $w + 0.60}] [expr {$x + 0.51}] [expr {$y + $w + 0.92}]
}

proc pmos {name x y w} {
    place $name sky130_fd_pr__pfet_01v8 $x $y w $w l 0.15 nf 1
    rect metal1 [expr {$x + 0.40}] [expr {$y - 0.025}] [expr {$x + 0.69}] [expr {$y + 0.295}]
    rect metal1 [expr {$x + 0.40}] [expr {$y + $w + 0.705}] [expr {$x + 0.69}] [expr {$y + $w + 1.025}]
}

begin_cell thabu_switch

# FRAME
# From the bottom: the Rz switches and the output switch, the upper NMOS row with its gate
# pads level near 7.6, a channel of five metal1 tracks, then every PMOS in one n-well.
set width 15.5
set height 18.25
set row_y 1.0
set nmos_y2 4.9
set nmos_y1 5.9
set pmos_y 10.8
set rail_y 4.45
set track(1) 8.2
set track(2) 8.75
set track(3) 9.3
set track(4) 9.85
set track(5) 10.4
set well_tap_y1 17.1
set well_tap_y2 17.51
set vdd_y [expr {($well_tap_y1 + $well_tap_y2) / 2.0}]

tap_ring psd psc 0 0 $width $height
pin vss metal1 0 9.0 0.41 10.0

rect nwell 0.6 8.3 [expr {$width - 0.6}] 17.7
rect nsd 0.8 $well_tap_y1 [expr {$width - 0.8}] $well_tap_y2
rect locali 0.8 $well_tap_y1 [expr {$width - 0.8}] $well_tap_y2
rect metal1 0.8 $well_tap_y1 [expr {$width - 0.8}] $well_tap_y2
rect nsc 0.92 [expr {$well_tap_y1 + 0.12}] [expr {$width - 0.92}] [expr {$well_tap_y2 - 0.12}]
rect mcon 0.92 [expr {$well_tap_y1 + 0.12}] [expr {$width - 0.92}] [expr {$well_tap_y2 - 0.12}]
pin vdd metal1 5.0 $well_tap_y1 6.0 $well_tap_y2

# logic columns at a 1 um pitch
proc column_x {k} { return [expr {5.15 + ($k - 1)}] }
proc strip0 {k} { return [expr {[column_x $k] + 0.145}] }
proc strip1 {k} { return [expr {[column_x $k] + 0.585}] }
proc gate_x {k} { return [expr {[column_x $k] + 0.365}] }

set mirror_clamp_x 0.85
set first_clamp_x 1.85
set native_x 2.95
set switch_x [expr {[column_x 8] + 1.3}]

# vss rail, joined to the ring
hstrap metal1 0 [expr {$switch_x - 0.6}] $rail_y 0.26
rect metal1 0 [expr {$rail_y - 0.2}] 0.41 [expr {$rail_y + 0.2}]

# RZ SWITCHES
# At L = 0.15 um the generator puts the pads of alternate fingers at opposite ends, so
# each switch gets a bar at either end and a metal1 line on one side joining the two.
proc rz_switch {name x side args} {
    global row_y
    place $name sky130_fd_pr__nfet_01v8 $x $row_y w 2 l 0.15 nf 4 {*}$args
    if {$side eq "left"} {
        set x0 [expr {$x - 0.42}]
        set x1 [expr {$x - 0.18}]
        set right [list [expr {$x + 1.49}] [expr {$x + 1.97}]]
    } else {
        set x0 [expr {$x + 2.36}]
        set x1 [expr {$x + 2.60}]
        set right [list $x1 $x1]
    }
    rect metal1 [expr {$x - 0.42}] [expr {$row_y + 0.05}] [lindex $right 0] [expr {$row_y + 0.28}]
    rect metal1 [expr {$x - 0.42}] [expr {$row_y + 2.60}] [lindex $right 1] [expr {$row_y + 2.83}]
    rect metal1 $x0 [expr {$row_y + 0.05}] $x1 [expr {$row_y + 2.83}]
}
proc rz_strip {x k} { return [expr {$x + 0.145 + 0.48 * $k}] }

# XNZ2 at the right end, away from the rmid and tap lines, with its boost bar on the far
# side. In XNZ1 and XNZ3 metal1 covers the zmid and zgate strips only at their lower end
# and the rmid and tap strips only at their upper end, so that the side-by-side strips
# meet only in li.
set rz1_x 1.0
set rz3_x 3.8
set rz2_x 6.6
rz_switch XNZ1 $rz1_x left viasrc -15 viadrn +15
rz_switch XNZ2 $rz2_x right
rz_switch XNZ3 $rz3_x left viasrc -25 viadrn +30

# fast and boost from the pins
set fast_y 0.725
set fast_x [expr {[column_x 7] + 0.865}]
hstrap metal1 0.55 [expr {$fast_x + 0.13}] $fast_y 0.26
foreach x [list $rz1_x $rz3_x] {
    rect metal1 [expr {$x - 0.42}] [expr {$fast_y - 0.13}] [expr {$x - 0.18}] [expr {$row_y + 0.28}]
}
set boost_x [expr {$rz2_x - 0.30}]
narrow_via1 $boost_x [expr {$row_y + 0.22}]
vstrap metal2 $boost_x 0 [expr {$row_y + 0.38}] 0.26
pin boost metal2 [expr {$boost_x - 0.13}] 0 [expr {$boost_x + 0.13}] 0.3

# strip bars: zmid and zgate low, tap and rmid high and to the left edge
# A vss sheet in metal2 over the middle of XNZ1 and a vss line over XNZ3 part the two
# groups, and tap crosses XNZ1 in metal3 above the sheet.
set zmid_y 1.68
set zgate_y 2.12
set tap_y 2.87
set rmid_y 3.3
set tap_x [rz_strip $rz3_x 1]
foreach k {1 3} { narrow_via1 [rz_strip $rz3_x $k] $tap_y }
hstrap metal2 [expr {$tap_x - 0.13}] [expr {[rz_strip $rz3_x 3] + 0.13}] $tap_y 0.26
narrow_via2 $tap_x $tap_y
hstrap metal3 0.05 $tap_x $tap_y 0.3
vstrap metal3 0.2 1.7 $tap_y 0.3
narrow_via2 0.2 1.7
hstrap metal2 0 0.3 1.7 0.26
pin tap metal2 0 1.57 0.3 1.83

# vss sheet and line, joined to the ring
narrow_via1 0.2 2.49
rect metal2 0.07 1.98 [expr {$rz3_x - 0.2}] 3.0
rect metal2 [expr {$rz3_x - 0.3}] 2.42 [expr {[rz_strip $rz3_x 4] + 0.13}] 2.56

foreach k {1 3} { narrow_via1 [rz_strip $rz2_x $k] $zgate_y }
foreach k {0 2 4} { narrow_via1 [rz_strip $rz3_x $k] $zgate_y }
set zgate_x [expr {$rz2_x + 2.3}]
hstrap metal2 [expr {[rz_strip $rz3_x 0] - 0.13}] $zgate_x $zgate_y 0.26

foreach x [list $rz1_x $rz2_x] {
    foreach k {0 2 4} { narrow_via1 [rz_strip $x $k] $zmid_y }
}
hstrap metal2 [expr {[rz_strip $rz1_x 0] - 0.13}] [expr {[rz_strip $rz2_x 4] + 0.13}] $zmid_y 0.26

foreach k {1 3} { narrow_via1 [rz_strip $rz1_x $k] $rmid_y }
set rmid_x [expr {$native_x + 1.335}]
hstrap metal2 0 [expr {$rmid_x + 0.13}] $rmid_y 0.26
pin rmid metal2 0 [expr {$rmid_y - 0.13}] 0.3 [expr {$rmid_y + 0.13}]

# CLAMPS AND NATIVE SWITCH
nmos XNMC $mirror_clamp_x $nmos_y1 1
nmos XNFC $first_clamp_x $nmos_y1 1
place XNR sky130_fd_pr__nfet_03v3_nvt $native_x $nmos_y2 w 2 l 0.9 nf 1

narrow_via1 [expr {$mirror_clamp_x + 0.145}] 6.55
hstrap metal2 0 [expr {$mirror_clamp_x + 0.275}] 6.55 0.26
pin mirror metal2 0 6.42 0.3 6.68

set first_x [expr {$first_clamp_x + 0.585}]
narrow_via1 $first_x 7.1
hstrap metal2 0 [expr {$first_x + 0.13}] 7.1 0.26
pin first metal2 0 6.97 0.3 7.23
rect metal1 [expr {$first_x - 0.115}] 6.6 [expr {$native_x + 0.26}] 7.0

narrow_via1 $rmid_x 5.6
vstrap metal2 $rmid_x [expr {$rmid_y - 0.13}] 5.6 0.26

# XNR gate from XNZ1, in li
set xnz1_pad_x [expr {$rz1_x + 0.385 + 3 * 0.48}]
rect locali [expr {$xnz1_pad_x - 0.165}] [expr {$row_y + 2.63}] [expr {$native_x + 0.57}] [expr {$row_y + 2.80}]
rect locali [expr {$native_x + 0.40}] [expr {$row_y + 2.63}] [expr {$native_x + 0.57}] [expr {$nmos_y2 + 0.25}]

# LOGIC COLUMNS
# Each column is an NMOS under a PMOS with one li gate line across the channel.
set column(1) {XNE4 2 XPE4 4}
set column(2) {XNE3 1 XPE3 2}
set column(3) {XNE2 2 XPE2 4}
set column(4) {XNE1F 1 XPE1F 1}
set column(5) {XNE1B 1 XPE1B 2}
set column(6) {XNE1A 1 XPE1A 2}
set column(7) {XNF 1 XPF 2}
set column(8) {XNB 1 XPK 1}

array set nmos_low {1 6.55 2 5.6}
set nmos_high 7.1
set pmos_low 11.5
proc pmos_high {w} { global pmos_y; return [expr {$pmos_y + 0.3 + $w}] }

foreach k {1 2 3 4 5 6 7 8} {
    lassign $column($k) nmos_name nmos_w pmos_name pmos_w
    set nmos_y [expr {$nmos_w == 1 ? $nmos_y1 : $nmos_y2}]
    nmos $nmos_name [column_x $k] $nmos_y $nmos_w
    pmos $pmos_name [expr {[column_x $k] - 0.18}] $pmos_y $pmos_w
    rect locali [expr {[column_x $k] + 0.20}] [expr {$nmos_y1 + 1.63}] [expr {[column_x $k] + 0.53}] [expr {$pmos_y + 0.265}]
}
pmos XPB [expr {[column_x 9] - 0.18}] $pmos_y 1

# sources to the rails
proc to_rail {x y} {
    global rail_y
    narrow_via1 $x $y
    narrow_via1 $x $rail_y
    vstrap metal2 $x $rail_y $y 0.26
}
proc to_vdd {x y} {
    global vdd_y
    narrow_via1 $x $y
    narrow_via1 $x $vdd_y
    vstrap metal2 $x $y $vdd_y 0.26
}
to_rail [expr {$mirror_clamp_x + 0.585}] 6.55
to_rail [expr {$first_clamp_x + 0.145}] 6.55
foreach k {1 2 3 7} {
    to_rail [strip0 $k] $nmos_low([lindex $column($k) 1])
}
to_rail [strip1 6] 6.55
foreach k {1 2 3 7 8} {
    to_vdd [strip0 $k] [pmos_high [lindex $column($k) 3]]
}
to_vdd [strip1 6] [pmos_high 2]

# drains across the channel
proc drain {x} {
    global nmos_high pmos_low
    narrow_via1 $x $nmos_high
    narrow_via1 $x $pmos_low
    vstrap metal2 $x $nmos_high $pmos_low 0.26
}
foreach k {1 2 3 7 8} { drain [strip1 $k] }
drain [strip0 5]

# GATE CHANNEL
proc gate_tap {k t} { global track; li_via [gate_x $k] $track($t) }
proc strip_tap {x t} { global track; narrow_via1 $x $track($t) }

# clamp
foreach x [list $mirror_clamp_x $first_clamp_x] {
    rect locali [expr {$x + 0.20}] [expr {$nmos_y1 + 1.63}] [expr {$x + 0.53}] $track(1)
    li_via [expr {$x + 0.365}] $track(1)
}
gate_tap 1 1
strip_tap [strip1 2] 1
hstrap metal1 [expr {$mirror_clamp_x + 0.25}] [expr {[strip1 2] + 0.13}] $track(1) 0.26

# enb
gate_tap 3 1
gate_tap 4 1
strip_tap [strip0 5] 1
hstrap metal1 [expr {[gate_x 3] - 0.115}] [expr {[strip0 5] + 0.13}] $track(1) 0.26

# fastb
strip_tap [strip1 7] 1
gate_tap 8 1
hstrap metal1 [expr {[strip1 7] - 0.13}] [expr {[gate_x 8] + 0.115}] $track(1) 0.26

# en_out
gate_tap 2 2
strip_tap [strip1 3] 2

# en from its pin
set en_x [expr {[column_x 6] - 0.2}]
rect metal1 [expr {$en_x - 0.13}] [expr {$nmos_y1 - 0.04}] [expr {[column_x 6] + 0.51}] [expr {$nmos_y1 + 0.28}]
narrow_via1 $en_x [expr {$nmos_y1 + 0.12}]
vstrap metal2 $en_x 0 [expr {$nmos_y1 + 0.28}] 0.26
pin en metal2 [expr {$en_x - 0.13}] 0 [expr {$en_x + 0.13}] 0.3
gate_tap 5 3
gate_tap 6 3
hstrap metal1 [expr {[gate_x 5] - 0.115}] [expr {[gate_x 6] + 0.115}] $track(3) 0.26

# fast from its pin
rect metal1 [expr {[column_x 7] + 0.22}] [expr {$nmos_y1 - 0.04}] [expr {$fast_x + 0.13}] [expr {$nmos_y1 + 0.28}]
narrow_via1 $fast_x [expr {$nmos_y1 + 0.12}]
narrow_via1 $fast_x $fast_y
vstrap metal2 $fast_x 0 [expr {$nmos_y1 + 0.28}] 0.26
pin fast metal2 [expr {$fast_x - 0.13}] 0 [expr {$fast_x + 0.13}] 0.3
gate_tap 7 3
set xpb_gate [gate_x 9]
rect locali [expr {$xpb_gate - 0.165}] $track(3) [expr {$xpb_gate + 0.165}] [expr {$pmos_y + 0.265}]
li_via $xpb_gate $track(3)
hstrap metal1 [expr {[gate_x 7] - 0.115}] [expr {$xpb_gate + 0.115}] $track(3) 0.26

# XNE1F drains to vdd and XPE1F to vss, both through short local tracks.
set lower_x1 [strip0 4]
set lower_x2 [strip1 5]
narrow_via1 $lower_x1 6.55
narrow_via1 $lower_x2 6.55
hstrap metal2 [expr {$lower_x1 - 0.13}] [expr {$lower_x2 + 0.13}] 6.55 0.26
rect metal1 [expr {$lower_x2 - 0.115}] 6.85 [expr {[strip0 6] + 0.115}] 7.09
narrow_via1 [strip1 4] $nmos_high
vstrap metal2 [strip1 4] $nmos_high $track(4) 0.26
strip_tap [strip1 4] 4
narrow_via1 [strip0 4] $pmos_low
vstrap metal2 [strip0 4] $track(3) $pmos_low 0.26
strip_tap [strip0 4] 3
narrow_via1 [strip1 4] 12.1
narrow_via1 [strip1 5] 12.1
hstrap metal2 [expr {[strip1 4] - 0.13}] [expr {[strip1 5] + 0.13}] 12.1 0.26
rect metal1 [expr {[strip1 5] - 0.115}] 12.6 [expr {[strip0 6] + 0.115}] 12.84

# local vss and vdd
narrow_via1 [strip0 3] 6.6
vstrap metal2 [strip0 3] 6.6 $track(3) 0.26
strip_tap [strip0 3] 3
hstrap metal1 [expr {[strip0 3] - 0.13}] [expr {[strip0 4] + 0.13}] $track(3) 0.26
narrow_via1 [strip0 3] $pmos_low
vstrap metal2 [strip0 3] $track(4) $pmos_low 0.26
strip_tap [strip0 3] 4
hstrap metal1 [expr {[strip0 3] - 0.13}] [expr {[strip1 4] + 0.13}] $track(4) 0.26

# BANK AND VBP
# XNB and XPK share the fastb gate line; bank and vbp leave at the top.
set vbp_xnb [strip0 8]
set vbp_x [strip1 9]
narrow_via1 $vbp_xnb $nmos_high
vstrap metal2 $vbp_xnb $nmos_high $track(4) 0.26
strip_tap $vbp_xnb 4
narrow_via1 $vbp_x $pmos_low
vstrap metal2 $vbp_x $track(4) $pmos_low 0.26
strip_tap $vbp_x 4
hstrap metal1 [expr {$vbp_xnb - 0.13}] [expr {$vbp_x + 0.13}] $track(4) 0.26
narrow_via1 $vbp_x [pmos_high 1]
vstrap metal2 $vbp_x [pmos_high 1] $height 0.26
pin vbp metal2 [expr {$vbp_x - 0.13}] [expr {$height - 0.3}] [expr {$vbp_x + 0.13}] $height
rect metal1 [expr {[strip1 8] - 0.115}] 11.6 [expr {[strip0 9] + 0.115}] 12.0
narrow_via1 [strip1 8] [pmos_high 1]
vstrap metal2 [strip1 8] [pmos_high 1] $height 0.26
pin bank metal2 [expr {[strip1 8] - 0.13}] [expr {$height - 0.3}] [expr {[strip1 8] + 0.13}] $height

# OUTPUT SWITCH
# Metal1 covers out only on the lower third of its strips and stage only on the upper
# half of its own, and the two leave on separate metal2, so that stage couples under
# 1 fF onto a held out.
place XNO sky130_fd_pr__nfet_01v8 $switch_x $row_y w 5 l 0.15 nf 2 viasrc -35 viadrn +50
set switch_top [expr {$row_y + 5.60}]
rect metal1 [expr {$switch_x - 0.45}] [expr {$row_y + 0.05}] [expr {$switch_x + 0.53}] [expr {$row_y + 0.28}]
rect metal1 [expr {$switch_x - 0.45}] $switch_top [expr {$switch_x + 1.01}] [expr {$switch_top + 0.23}]
rect metal1 [expr {$switch_x - 0.45}] [expr {$row_y + 0.05}] [expr {$switch_x - 0.21}] [expr {$switch_top + 0.23}]
set pad_x [expr {$switch_x + 0.865}]
rect locali [expr {$pad_x - 0.165}] [expr {$switch_top + 0.03}] [expr {$pad_x + 0.165}] $track(2)
li_via $pad_x $track(2)
hstrap metal1 [expr {[gate_x 2] - 0.115}] [expr {$pad_x + 0.115}] $track(2) 0.26

# out to the bottom edge
foreach k {0 2} {
    set x [expr {$switch_x + 0.145 + 0.48 * $k}]
    rect metal1 [expr {$x - 0.13}] 1.52 [expr {$x + 0.13}] 3.03
    rect via1 [expr {$x - 0.13}] 1.55 [expr {$x + 0.13}] 3.0
    rect metal2 [expr {$x - 0.13}] 0.6 [expr {$x + 0.13}] 3.03
}
rect metal2 [expr {$switch_x + 0.015}] 0 [expr {$switch_x + 1.235}] 0.86
pin out metal2 [expr {$switch_x + 0.015}] 0 [expr {$switch_x + 1.235}] 0.3

# stage to the right edge
set x [expr {$switch_x + 0.625}]
rect metal1 [expr {$x - 0.13}] 3.97 [expr {$x + 0.13}] 6.23
rect via1 [expr {$x - 0.13}] 4.0 [expr {$x + 0.13}] 6.20
rect metal2 [expr {$x - 0.13}] 3.97 $width 6.23
pin stage metal2 [expr {$width - 0.3}] 3.97 $width 6.23

# LEFT PMOS
# XPV is drawn as two one-finger halves, which LVS merges, so that both gate pads face
# the channel.
set vbp_clamp_a 0.62
set vbp_clamp_b 1.62
pmos XPVA $vbp_clamp_a $pmos_y 5
pmos XPVB $vbp_clamp_b $pmos_y 5
to_vdd [expr {$vbp_clamp_a + 0.325}] [pmos_high 5]
to_vdd [expr {$vbp_clamp_b + 0.765}] [pmos_high 5]

set short2_x $native_x
set short1_x [expr {$native_x + 1.0}]
pmos XPS2 $short2_x $pmos_y 4
pmos XPS1 $short1_x $pmos_y 4
to_vdd [expr {$short2_x + 0.325}] [pmos_high 4]
to_vdd [expr {$short1_x + 0.765}] [pmos_high 4]
rect metal1 [expr {$short2_x + 0.65}] 13.0 [expr {$short1_x + 0.44}] 13.25
set stack_x [expr {$short1_x + 0.325}]
narrow_via1 $stack_x [pmos_high 4]
vstrap metal2 $stack_x [pmos_high 4] $height 0.26
pin stack metal2 [expr {$stack_x - 0.13}] [expr {$height - 0.3}] [expr {$stack_x + 0.13}] $height

# XPS2 gate from XNR
rect locali [expr {$short2_x + 0.38}] [expr {$nmos_y2 + 2.63}] [expr {$short2_x + 0.71}] [expr {$pmos_y + 0.265}]

# en_bias
strip_tap [strip1 1] 5
foreach x [list $vbp_clamp_a $vbp_clamp_b] {
    rect locali [expr {$x + 0.38}] $track(5) [expr {$x + 0.71}] [expr {$pmos_y + 0.265}]
    li_via [expr {$x + 0.545}] $track(5)
}
hstrap metal1 [expr {$vbp_clamp_a + 0.43}] [expr {[strip1 1] + 0.13}] $track(5) 0.26

# vbp across the top
set vbp_y 16.6
set vbp_left [expr {$vbp_clamp_a + 0.765}]
rect metal1 [expr {$vbp_left - 0.115}] 12.0 [expr {$vbp_clamp_b + 0.44}] 12.3
narrow_via1 $vbp_left [pmos_high 5]
vstrap metal2 $vbp_left [pmos_high 5] $vbp_y 0.26
narrow_via2 $vbp_left $vbp_y y
narrow_via2 $vbp_x $vbp_y y
hstrap metal3 [expr {$vbp_left - 0.15}] [expr {$vbp_x + 0.15}] $vbp_y 0.3

# BOOST CAPACITORS
# XCZ1 and XCZ2 as the two fingers of one device over the short columns; all three
# strips are vdd and rise into the n-tap in metal1, under the columns' metal2 risers.
set cap_x [expr {[column_x 4] - 0.15}]
set cap_y 14.0
place XCZ sky130_fd_pr__pfet_01v8 $cap_x $cap_y w 2 l 2 nf 2 topc 0
foreach k {0 1 2} {
    set x [expr {$cap_x + 0.325 + 2.29 * $k}]
    rect metal1 [expr {$x - 0.115}] [expr {$cap_y + 2.3}] [expr {$x + 0.115}] [expr {$well_tap_y1 + 0.1}]
}

# zmid, zgate and boost in metal3
# zmid and zgate rise from XNZ2's right end, clear of rmid, tap and first.
set zmid_x [rz_strip $rz2_x 3]
set zmid_top [expr {$cap_y + 0.18}]
set zmid_end [expr {$cap_x + 1.0}]
narrow_via2 $zmid_x $zmid_y
vstrap metal3 $zmid_x $zmid_y $zmid_top 0.3
hstrap metal3 [expr {$zmid_x - 0.15}] [expr {$zmid_end + 0.15}] $zmid_top 0.3
narrow_via2 $zmid_end $zmid_top y
narrow_via1 $zmid_end $zmid_top

set zgate_run 13.5
set zgate_end [expr {[column_x 7] + 0.645}]
narrow_via2 $zgate_x $zgate_y
vstrap metal3 $zgate_x $zgate_y [expr {$zgate_run + 0.15}] 0.3
hstrap metal3 [expr {$zgate_x - 0.15}] [expr {$zgate_end + 0.15}] $zgate_run 0.3
vstrap metal3 $zgate_end [expr {$zgate_run - 0.15}] $zmid_top 0.3
narrow_via2 $zgate_end $zmid_top y
narrow_via1 $zgate_end $zmid_top

# Boost climbs beside column 2 over a vss metal2 line, behind a vss wall in metal2 and
# metal3 that screens XNR, and crosses to XPS1 above the channel, so that a boost edge in
# low mode couples under 0.01 fF onto rmid, tap and first.
set boost_up [strip0 2]
set boost_top [expr {$rmid_x + 0.415}]
set boost_y 10.95
set bar_y [expr {$row_y + 2.78}]
vstrap metal2 $boost_up $rail_y 11.75 0.26
narrow_via1 $boost_up $bar_y
narrow_via2 $boost_up $bar_y y
vstrap metal3 $boost_up $bar_y $boost_y 0.3
hstrap metal3 [expr {$boost_top - 0.15}] [expr {$boost_up + 0.15}] $boost_y 0.3
narrow_via2 $boost_top $boost_y y
narrow_via1 $boost_top $boost_y

set wall_x [strip0 1]
vstrap metal2 $wall_x [expr {$rmid_y - 0.13}] $rail_y 0.26
vstrap metal3 $wall_x 3.0 10.4 0.3
narrow_via2 $wall_x 5.0 y

# A vss lid in metal3 over boost's crossing keeps it off the vbp line at the top.
set lid_y [expr {$boost_y + 0.65}]
narrow_via2 $boost_up $lid_y y
hstrap metal3 [expr {$boost_top - 0.45}] [expr {$boost_up + 0.45}] $lid_y 0.3

end_cell thabu_switch
