# StrongARM latch leaf

set netlist $env(LEAF_NETLIST)
set output $env(LEAF_GDS)
set here [file dirname [file normalize [info script]]]

# place and wire the latch from the schematic's netlist
if {[catch {exec python3 $here/latch_place.py $netlist latch.rects} message]} {
    puts "latch placement failed:\n$message"
    quit -noprompt
}
puts $message

drc off
snap internal
box values 0 0 0 0
cellname rename (UNNAMED) latch
load latch
snap user
grid 0.005um

proc um {value} {return [format %.3fum $value]}

# paint the rectangles and label the ports
set channel [open latch.rects]
set marks {}
while {[gets $channel line] >= 0} {
    set fields [split $line]
    switch [lindex $fields 0] {
        rect {
            lassign $fields - layer x1 y1 x2 y2
            box [um $x1] [um $y1] [um $x2] [um $y2]
            paint $layer
        }
        label {
            lassign $fields - net layer x1 y1 x2 y2
            box [um $x1] [um $y1] [um $x2] [um $y2]
            label $net c $layer
            port make
        }
        mark {lappend marks [lrange $fields 1 end]}
    }
}
close $channel

# Name the matched fingers with empty cells whose fixed box covers each finger, so the
# layout plot can outline them; the cells hold no shapes.
foreach mark $marks {
    lassign $mark name x1 y1 x2 y2
    set cell mark_[string map {. p - m} [format %.3f_%.3f [expr {$x2 - $x1}] [expr {$y2 - $y1}]]]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box 0 0 [um [expr {$x2 - $x1}]] [um [expr {$y2 - $y1}]]
        property FIXED_BBOX [box values]
        load latch
    }
    box [um $x1] [um $y1] [um $x1] [um $y1]
    getcell $cell
    identify $name
}

# check the full rules before writing
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
if {$errors > 0} {
    puts "latch DRC errors:"
    foreach {rule boxes} [drc listall why] {puts "  $rule: [llength $boxes] [lrange $boxes 0 3]"}
    quit -noprompt
}

# write the layout
select top cell
lassign [box values] llx lly urx ury
gds write $output
puts [format "latch: %.2f x %.2f um, %d matched fingers named" [expr {$urx - $llx}] [expr {$ury - $lly}] [llength $marks]]
quit -noprompt
