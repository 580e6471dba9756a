# DRAWING PROCEDURES
# Sourced by every block script in layout/. Coordinates are in microns and are rounded
# to the kit's 5 nm grid; layers are Magic's sky130A names (metal1 or m1, and so on).

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

# open a new cell for drawing
proc begin_cell {name} {
    box 0um 0um 0um 0um
    load $name
    snap internal
    drc off
}

# write the cell as CELL.gds in the working folder and leave Magic
proc end_cell {name} {
    gds write $name
    quit -noprompt
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# horizontal strap of the given width, centred on y
proc hstrap {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# vertical strap of the given width, centred on x
proc vstrap {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# kit device from Magic's generator with its lower-left corner at x, y and no guard ring;
# keys as magic::gencell takes them (w is one finger's width, nf fingers along x)
proc place {name device x y args} {
    box 0um 0um 0um 0um
    box position [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args guard 0
}

# the same, turned clockwise by 90 degrees, with the turned device's lower-left corner at x, y
# (a resistor strip then runs along x)
proc place_across {name device x y args} {
    place $name $device 0 0 {*}$args
    select cell $name
    clockwise 90
    move to [um $x] [um $y]
    select clear
}

# cut between two metals over x0 y0 x1 y1, both metals grown past the cut by margin
proc via {cut lower upper x0 y0 x1 y1 {margin 0.06}} {
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    rect $cut $x0 $y0 $x1 $y1
}

# single cuts centred on x, y, with pads that meet each metal's minimum area
proc via1 {x y} {
    via via1 metal1 metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] 0.06
}

proc via2 {x y} {
    via via2 metal2 metal3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}] 0.07
}

proc via3 {x y} {
    via via3 metal3 metal4 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] 0.09
}

# minimum cuts, for strips too narrow for the pads above

# via1 0.26 wide, overlap along y
proc narrow_via1 {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2, metal2 overlap along x or y
proc narrow_via2 {x y {along x}} {
    if {$along eq "x"} {
        set dx 0.185
        set dy 0.14
    } else {
        set dx 0.14
        set dy 0.185
    }
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# li to metal1
proc li_via {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal1 up to metal3 in one place
proc via_stack {x y} {
    foreach {cut lower upper} {via1 metal1 metal2 via2 metal2 metal3} {
        via $cut $lower $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Tap ring inside x0 y0 x1 y1, of the given width: tap diffusion, li and metal1 over the
# whole ring, contacts and mcon along each side. The side rows stop short of the corners,
# so that no two rows overlap.
proc tap_ring {diffusion contact x0 y0 x1 y1 {width 0.41}} {
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y0 $x1 $y1]]
    foreach side $sides {
        foreach layer [list $diffusion locali metal1] {
            rect $layer {*}$side
        }
    }
    set inset 0.12
    set end [expr {$width + 0.2}]
    set cuts [list \
        [list [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $width - $inset}]] \
        [list [expr {$x0 + $inset}] [expr {$y1 - $width + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]] \
        [list [expr {$x0 + $inset}] [expr {$y0 + $end}] [expr {$x0 + $width - $inset}] [expr {$y1 - $end}]] \
        [list [expr {$x1 - $width + $inset}] [expr {$y0 + $end}] [expr {$x1 - $inset}] [expr {$y1 - $end}]]]
    foreach cut $cuts {
        rect $contact {*}$cut
        rect mcon {*}$cut
    }
}

# Port label on a drawn shape of the cell: a point x0 y0, or the rectangle x0 y0 x1 y1.
proc pin {name layer x0 y0 {x1 {}} {y1 {}}} {
    if {$x1 eq {}} {
        set x1 $x0
        set y1 $y0
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}
