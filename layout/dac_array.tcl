# DAC array, one side

# Units are 1.5 um cap_cmim squares painted as mimcc over Metal5, which Magic
# extracts as cap_cmim with the top plate first. The placement table comes from
# layout/dac_place.py: every half sits in point-symmetric pairs about the centre
# unit, odd halves keep three units on the centre column whose rows sum to
# zero, and halves of one unit sit on the centre column as near the centre as
# the grid allows.

# Every unit carries a Metal4 skirt on its own net under the row gap below it
# and the column gap on its right, so the lanes beneath see no top plate and
# each unit owns the same gap coupling. No vss lies under or beside the strips
# inside the array.

set place $env(DAC_PLACE)
set output $env(DAC_GDS)

set unit 0.75
set plate 1.35
set strip 0.82
set bar_height 1.64
set row_pitch 3.0
set column_pitch 3.3
set island 0.65
set lane_pitch 0.41
set lane_start 0.21
set lanes_per_side 8
set bus_pitch 0.6
set row_arm_low 1.95
set row_arm_high 1.05
set row_arm_end 1.53
set column_arm_inner 1.1
set column_arm_outer 2.2
set column_arm_half 0.81

# The outer columns have no strip beyond them. Widening their own strip outward
# over their plates, and a mirrored skirt on column 0, give them the coupling
# of the inner columns and add almost no top-to-vss capacitance.
set outer_widening 0.47

# A narrow vss Metal5 bar a row gap past the first and last rows stops the
# plate edges' fringe there as a next row would. The strips end over the lower
# bar, and the joining bar lies 4 um beyond the last row gap. Any pair of
# first- and last-row units is point-symmetric, so only the sum of both ends
# must match the inner rows.
set edge_bar 0.3
set overhang 0.3
set bar_space 4.0

# The dummy ring's bands couple to the strips laterally, so they stand 5 um off.
set ring_clearance 5.0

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

# check that every lane fits beside its column
foreach entry $units {
    if {[lindex $entry 4] >= $lanes_per_side} {
        error "lane [lindex $entry 4] of [lindex $entry 2] in column [lindex $entry 0]: only $lanes_per_side fit a side"
    }
}

# set the cell centres, then the dummy ring at -1 and columns or rows
set last_column [expr {$columns - 1}]
set last_row [expr {$rows - 1}]
for {set column 0} {$column < $columns} {incr column} {set x($column) [expr {$column * $column_pitch}]}
for {set row 0} {$row < $rows} {incr row} {set y($row) [expr {$row * $row_pitch}]}
set strip_left [expr {$x(0) - $strip - $outer_widening}]
set strip_right [expr {$x($last_column) + $strip + $outer_widening}]
set strip_bottom [expr {$y(0) - $row_pitch / 2 - $overhang}]
set bar_bottom [expr {$y($last_row) + $row_pitch / 2 + $bar_space}]
set bar_top [expr {$bar_bottom + $bar_height}]
set x(-1) [expr {$strip_left - $ring_clearance - $plate}]
set x($columns) [expr {$strip_right + $ring_clearance + $plate}]
set y(-1) [expr {$strip_bottom - $ring_clearance - $plate}]
set y($rows) [expr {$bar_top + $ring_clearance + $plate}]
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
    set x1 [expr {$column == 0 ? $strip_left : $x($column) - $strip}]
    set x2 [expr {$column == $last_column ? $strip_right : $x($column) + $strip}]
    rect metal6 $x1 $strip_bottom $x2 $bar_bottom
}
rect metal6 $strip_left $bar_bottom $strip_right $bar_top
pin top metal6 [expr {$x(0) - $strip}] $bar_bottom [expr {$x(0) + $strip}] $bar_top

# draw the vss edge bars on Metal5 a row gap past the first and last rows, tied to the ring
set low [expr {$y(0) - $row_pitch + $plate}]
set high [expr {$y($last_row) + $row_pitch - $plate}]
rect metal5 [expr {$left + $plate}] [expr {$low - $edge_bar}] [expr {$right - $plate}] $low
rect metal5 [expr {$left + $plate}] $high [expr {$right - $plate}] [expr {$high + $edge_bar}]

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
    global x y lane_start lane_pitch island
    upvar column column row row net net side side lane lane cx cx cy cy sign sign lane_x lane_x drop_x drop_x
    lassign $entry column row net side lane
    set cx $x($column)
    set cy $y($row)
    set sign [expr {$side eq "right" ? 1 : -1}]
    set lane_x [expr {$cx + $sign * ($lane_start + $lane_pitch * $lane)}]
    set drop_x [expr {$cx + $sign * $island}]
}

# draw a unit's Metal4 skirt: an arm under the row gap below and one under the column gap on the right
proc skirt {cx cy} {
    global row_arm_low row_arm_high row_arm_end
    rect metal4 [expr {$cx - $row_arm_end}] [expr {$cy - $row_arm_low}] [expr {$cx + $row_arm_end}] [expr {$cy - $row_arm_high}]
    column_arm $cx $cy 1
}

# draw a column arm with its riser from the row arm, on the right or mirrored to the left
proc column_arm {cx cy sign} {
    global row_arm_high row_arm_end column_arm_inner column_arm_outer column_arm_half
    set inner [expr {$cx + $sign * $column_arm_inner}]
    set end [expr {$cx + $sign * $row_arm_end}]
    set outer [expr {$cx + $sign * $column_arm_outer}]
    rect metal4 [expr {min($inner, $end)}] [expr {$cy - $row_arm_high}] [expr {max($inner, $end)}] [expr {$cy + $column_arm_half}]
    rect metal4 [expr {min($inner, $outer)}] [expr {$cy - $column_arm_half}] [expr {max($inner, $outer)}] [expr {$cy + $column_arm_half}]
}

# draw the bottom plates, their Metal4 islands and the Metal3 stubs out to the lanes
foreach entry $units {
    unit_at $entry
    rect metal5 [expr {$cx - $plate}] [expr {$cy - $plate}] [expr {$cx + $plate}] [expr {$cy + $plate}]
    rect metal4 [expr {$drop_x - 0.2}] [expr {$cy - $row_arm_high}] [expr {$drop_x + 0.2}] [expr {$cy + 0.5}]
    skirt $cx $cy
    if {$column == 0} {column_arm $cx $cy -1}
    rect metal3 [expr {min($drop_x, $lane_x) - 0.1}] [expr {$cy - 0.4}] [expr {max($drop_x, $lane_x) + 0.1}] [expr {$cy + 0.4}]
    set key "$column $side $lane"
    if {![info exists lane_net($key)] || $cy > $lane_top($key)} {set lane_top($key) $cy}
    set lane_net($key) $net
    set lane_at($key) $lane_x
}

# run one Metal2 lane a half and column down to its Metal3 bus
foreach key [array names lane_net] {
    set lx $lane_at($key)
    set by $bus($lane_net($key))
    rect metal2 [expr {$lx - 0.1}] [expr {$by - 0.15}] [expr {$lx + 0.1}] [expr {$lane_top($key) + 0.4}]
    rect via2 [expr {$lx - 0.1}] [expr {$by - 0.1}] [expr {$lx + 0.1}] [expr {$by + 0.1}]
}
set bus_left [expr {$x(0) - $column_pitch / 2}]
set bus_right [expr {$x($last_column) + $column_pitch / 2}]
foreach net $nets {
    rect metal3 $bus_left [expr {$bus($net) - 0.15}] $bus_right [expr {$bus($net) + 0.15}]
    pin $net metal3 $bus_left [expr {$bus($net) - 0.15}] [expr {$bus_left + 0.3}] [expr {$bus($net) + 0.15}]
}

# place the vias of every unit after the metals around them
foreach entry $units {
    unit_at $entry
    rect via4 [expr {$drop_x - 0.1}] [expr {$cy + 0.15}] [expr {$drop_x + 0.1}] [expr {$cy + 0.35}]
    rect via3 [expr {$drop_x - 0.1}] [expr {$cy - 0.35}] [expr {$drop_x + 0.1}] [expr {$cy - 0.15}]
    rect via2 [expr {$lane_x - 0.1}] [expr {$cy + 0.15}] [expr {$lane_x + 0.1}] [expr {$cy + 0.35}]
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
