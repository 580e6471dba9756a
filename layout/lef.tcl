# LEF ABSTRACT
# Reads the built macro and writes thabu.lef in the working folder. The abstract's box is
# the cell's own, which the ring's implant and well stay inside, so that the pins drawn at
# the edge land on the LEF's edge.

gds read thabu.gds
load thabu
select top cell

array set kind {
    vdd {bidirectional power} vss {bidirectional ground}
    inp {input analog} inn {input analog} out {output analog} iref {bidirectional analog}
    en {input signal} fast {input signal} boost {input signal}
}
foreach name {vdd vss inp inn out iref en fast boost} {
    findlabel $name
    port class [lindex $kind($name) 0]
    port use [lindex $kind($name) 1]
    select top cell
}

lassign [tech lambda] numerator denominator
set fixed {}
foreach value [box values] {
    lappend fixed [expr {$value * $numerator / $denominator}]
}
property FIXED_BBOX $fixed

# Other blocks route over no part of the macro: metal3 to metal5 are obstructed over the
# whole box but for the pins on metal3, which are reached from the edge. The kit locks the
# obstruction types against painting.
foreach layer {obsm3 obsm4 obsm5} {
    tech unlock $layer
}
paint obsm3
paint obsm4
paint obsm5
foreach name {inp inn iref} {
    findlabel $name
    box grow c 0.2um
    erase obsm3
    select top cell
}
select clear

lef write thabu -hide
quit -noprompt
