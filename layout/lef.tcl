# LEF ABSTRACT
# Reads the built macro and writes thabu.lef in the working folder. The abstract's box is
# the metal of the outer ring, so that pins drawn at the ring's edge land on the LEF's edge;
# the implant and well beyond it are not a boundary the floorplan needs.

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

select clear
select area metal1
lassign [tech lambda] numerator denominator
set fixed {}
foreach value [select bbox] {
    lappend fixed [expr {$value * $numerator / $denominator}]
}
property FIXED_BBOX $fixed
select clear

lef write thabu -hide
quit -noprompt
