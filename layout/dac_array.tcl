# DAC array, one side

# Units are 1.5 um cap_cmim squares painted as mimcc over Metal5, which Magic
# extracts as cap_cmim with the top plate first. The placement table comes from
# layout/dac_place.py: every half sits in point-symmetric pairs about the
# centre unit, odd halves keep three units on the centre column whose rows sum
# to zero, and halves of one unit sit on the centre column as near the centre
# as the grid allows.

set place $env(DAC_PLACE)
set output $env(DAC_GDS)

set unit 0.75
set plate 1.35
set strip 0.82
set row_pitch 3.0
set column_pitch 3.3
set lane_pitch 0.42
set lane_start 1.02
set bus_pitch 0.6

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# read the placement
set nets {}
set units {}
set channel [open $place]
while {[gets $channel line] >= 0} {
    switch [lindex $line 0] {
        grid {lassign [lrange $line 1 2] columns rows}
        net {lappend nets [lindex $line 1]}
        unit {lappend units [lrange $line 1 end]}
    }
}
close $channel

# size each gap by the lanes routed in it
for {set gap -1} {$gap < $columns} {incr gap} {set lanes($gap) 0}
foreach entry $units {
    lassign $entry column row net side lane
    set gap [expr {$side eq "right" ? $column : $column - 1}]
    set lanes($gap) [expr {max($lanes($gap), $lane + 1)}]
}
set x(-1) 0.0
for {set gap -1} {$gap < $columns} {incr gap} {
    set pitch [expr {max($column_pitch, ceil((2 * $lane_start + $lane_pitch * ($lanes($gap) - 1)) * 100) / 100.0)}]
    set x([expr {$gap + 1}]) [expr {$x($gap) + $pitch}]
}
for {set row 0} {$row < $rows} {incr row} {set y($row) [expr {$row * $row_pitch}]}
set top_row $y([expr {$rows - 1}])
set y(-1) [expr {-2 * $strip - 1.66}]
set y($rows) [expr {$top_row + 2 * $strip + 2 * 1.64}]
set left $x(-1)
set right $x($columns)
set bus_top [expr {$y(-1) - $plate - 0.75}]
foreach net $nets {
    set bus($net) [expr {$bus_top - $bus_pitch * [lsearch -exact $nets $net]}]
}
set bus_bottom [expr {$bus_top - $bus_pitch * ([llength $nets] - 1) - 0.15}]

drc off
snap internal
box values 0 0 0 0
cellname rename (UNNAMED) dac_array
load dac_array
snap user
grid 0.005um

# draw the top-plate strips and the bar joining them on TopMetal1
for {set column 0} {$column < $columns} {incr column} {
    rect metal6 [expr {$x($column) - $strip}] [expr {-$strip}] [expr {$x($column) + $strip}] [expr {$top_row + $strip}]
}
set bar_bottom [expr {$top_row + $strip}]
set bar_top [expr {$bar_bottom + 1.64}]
rect metal6 [expr {$x(0) - $strip}] $bar_bottom [expr {$x([expr {$columns - 1}]) + $strip}] $bar_top
pin top metal6 [expr {$x(0) - $strip}] $bar_bottom [expr {$x(0) + $strip}] $bar_top

# draw the dummy ring bands on Metal5 and TopMetal1, tied together below the left corner
set tie [expr {$y(-1) - 3.5}]
rect metal5 [expr {$left - $plate}] $tie [expr {$left + $plate}] [expr {$y($rows) + $plate}]
rect metal5 [expr {$right - $plate}] [expr {$y(-1) - $plate}] [expr {$right + $plate}] [expr {$y($rows) + $plate}]
foreach row [list -1 $rows] {
    rect metal5 [expr {$left - $plate}] [expr {$y($row) - $plate}] [expr {$right + $plate}] [expr {$y($row) + $plate}]
    rect metal6 [expr {$left - $strip}] [expr {$y($row) - $strip}] [expr {$right + $strip}] [expr {$y($row) + $strip}]
}
rect metal6 [expr {$left - $strip}] $tie [expr {$left + $strip}] [expr {$y($rows) + $strip}]
rect metal6 [expr {$right - $strip}] [expr {$y(-1) - $strip}] [expr {$right + $strip}] [expr {$y($rows) + $strip}]
set via [expr {$y(-1) - 2.6}]
rect via5 [expr {$left - 0.31}] [expr {$via - 0.31}] [expr {$left + 0.31}] [expr {$via + 0.31}]
pin vss metal5 [expr {$left - $plate}] $tie [expr {$left + $plate}] [expr {$tie + 0.6}]

# read one placement entry into the caller's unit centre, lane side and lane position
proc unit_at {entry} {
    global x y lane_start lane_pitch
    upvar column column row row net net side side lane lane cx cx cy cy sign sign lane_x lane_x
    lassign $entry column row net side lane
    set cx $x($column)
    set cy $y($row)
    set sign [expr {$side eq "right" ? 1 : -1}]
    set lane_x [expr {$cx + $sign * ($lane_start + $lane_pitch * $lane)}]
}

# draw the bottom plates and their stubs down to Metal4
set lane_tops {}
foreach entry $units {
    unit_at $entry
    rect metal5 [expr {$cx - $plate}] [expr {$cy - $plate}] [expr {$cx + $plate}] [expr {$cy + $plate}]
    set near [expr {$cx + $sign * 0.87}]
    set far [expr {$lane_x + $sign * 0.15}]
    rect metal4 [expr {min($near, $far)}] [expr {$cy - 0.45}] [expr {max($near, $far)}] [expr {$cy + 0.45}]
    set key "$column $side $lane"
    if {![info exists lane_net($key)] || $cy > $lane_top($key)} {set lane_top($key) $cy}
    set lane_net($key) $net
    set lane_at($key) $lane_x
}

# run one Metal3 lane a half and column down to its Metal4 bus
foreach key [array names lane_net] {
    set lx $lane_at($key)
    set by $bus($lane_net($key))
    rect metal3 [expr {$lx - 0.1}] [expr {$by - 0.15}] [expr {$lx + 0.1}] [expr {$lane_top($key) - 0.15}]
    rect via3 [expr {$lx - 0.1}] [expr {$by - 0.1}] [expr {$lx + 0.1}] [expr {$by + 0.1}]
}
set bus_left [expr {$left + $strip}]
set bus_right [expr {$right - $strip}]
foreach net $nets {
    rect metal4 $bus_left [expr {$bus($net) - 0.15}] $bus_right [expr {$bus($net) + 0.15}]
    pin $net metal4 $bus_left [expr {$bus($net) - 0.15}] [expr {$bus_left + 0.3}] [expr {$bus($net) + 0.15}]
}

# place the vias of every unit after the metals around them
foreach entry $units {
    unit_at $entry
    set inner [expr {$cx + $sign * 0.92}]
    set outer [expr {$cx + $sign * 1.12}]
    rect via4 [expr {min($inner, $outer)}] [expr {$cy + 0.2}] [expr {max($inner, $outer)}] [expr {$cy + 0.4}]
    rect via3 [expr {$lane_x - 0.1}] [expr {$cy - 0.4}] [expr {$lane_x + 0.1}] [expr {$cy - 0.2}]
}

# paint the units, then the dummy ring
foreach entry $units {
    lassign $entry column row
    rect mimcc [expr {$x($column) - $unit}] [expr {$y($row) - $unit}] [expr {$x($column) + $unit}] [expr {$y($row) + $unit}]
}
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} continue
        rect mimcc [expr {$x($column) - $unit}] [expr {$y($row) - $unit}] [expr {$x($column) + $unit}] [expr {$y($row) + $unit}]
    }
}

# ring the block with a substrate tie and step it up to the Metal5 ring
set margin 3.0
set west [expr {$left - $plate - $margin}]
set east [expr {$right + $plate + 1.0}]
set south [expr {$bus_bottom - 1.0}]
set north [expr {$y($rows) + $plate + 1.0}]
foreach {x1 y1 x2 y2} [list \
        [expr {$west - 0.5}] [expr {$south - 0.5}] [expr {$east + 0.5}] $south \
        [expr {$west - 0.5}] $north [expr {$east + 0.5}] [expr {$north + 0.5}] \
        [expr {$west - 0.5}] $south $west $north \
        $east $south [expr {$east + 0.5}] $north] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
set step [expr {$y(-1) - 3.0}]
rect metal1 [expr {$west - 0.5}] [expr {$step - 0.15}] [expr {$west + 0.6}] [expr {$step + 0.15}]
rect metal2 [expr {$west + 0.25}] [expr {$step - 0.15}] [expr {$west + 1.05}] [expr {$step + 0.15}]
rect metal3 [expr {$west + 0.75}] [expr {$step - 0.15}] [expr {$west + 1.55}] [expr {$step + 0.15}]
rect metal4 [expr {$west + 1.25}] [expr {$step - 0.15}] [expr {$west + 2.05}] [expr {$step + 0.15}]
rect metal5 [expr {$west + 1.75}] [expr {$step - 0.15}] [expr {$left - $plate}] [expr {$step + 0.15}]
rect via1 [expr {$west + 0.3}] [expr {$step - 0.1}] [expr {$west + 0.5}] [expr {$step + 0.1}]
rect via2 [expr {$west + 0.8}] [expr {$step - 0.1}] [expr {$west + 1.0}] [expr {$step + 0.1}]
rect via3 [expr {$west + 1.3}] [expr {$step - 0.1}] [expr {$west + 1.5}] [expr {$step + 0.1}]
rect via4 [expr {$west + 1.8}] [expr {$step - 0.1}] [expr {$west + 2.0}] [expr {$step + 0.1}]

# write the layout
select top cell
puts [format "dac_array: %d units, %.2f x %.2f um" [llength $units] [expr {$east - $west + 1.0}] [expr {$north - $south + 1.0}]]
gds write $output
quit -noprompt
