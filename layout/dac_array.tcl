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
# inside the array, and no vss TopMetal1 runs beside the strips for more than
# two rows.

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
# of the inner columns. Column 0 has the extra skirt, so the last column needs
# the wider strip, and its side dummies reach further out to keep a TopMetal1
# space to their pads.
set outer_widening(left) 0.45
set outer_widening(right) 0.75

# The dummy units sit one pitch out on every side with a unit's MIM and plate,
# so the edge units see the etch surroundings of the inner ones. Each dummy
# shorts its MIM through a 1.14 um contact on its far side, a TopMetal1 pad
# over it and a TopVia1 down to a tab of its own plate, 1.17 um clear of the
# contact. The tabs meet a vss band on Metal5. Side dummies share pads in twos
# and threes, because the row pitch leaves no TopMetal1 space between pads of
# their own.
# The end dummies' MIM, contact, pad, via and tab reach further out, so the
# strips run on over the end rows. At the top the strips run into a bar that
# joins them over the dummy row, where it overlaps the dummies' MIM and stays
# off the units. A bar inside the array would add wiring to the units beneath
# and beside it alone (about 0.07 fF a unit on its row).
# The top row still carries about 0.028 fF a unit more than an inner unit, so
# the bottom strips stop a further 0.35 um short and take as much from the
# bottom row. A point-symmetric pair then holds one unit at each end and
# carries an inner pair's wiring.
set contact 1.14
set mim_space 0.6
set bar_overlap 0.75
set bottom_trim 0.35
set via_reach 2.13
set via_half 0.31
set pad_reach 2.76
set band_inner 2.4
set band_outer 3.0
set space_top 1.64
set strip_reach [expr {$unit + $mim_space}]
set bar_reach [expr {$bar_overlap - $unit + $bar_height}]
set side_room [expr {$column_pitch - $strip + $unit - $contact - $space_top}]
set stretch(0,-1) [expr {$space_top - $strip_reach + $contact - $unit + 0.02}]
set stretch(0,1) [expr {$space_top + $bar_reach + $contact - $unit + 0.02}]
set stretch(-1,0) [expr {max(0.0, $outer_widening(left) - $side_room)}]
set stretch(1,0) [expr {max(0.0, $outer_widening(right) - $side_room)}]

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

# set the cell centres, with the dummies at -1 and columns or rows
set last_column [expr {$columns - 1}]
for {set column -1} {$column <= $columns} {incr column} {set x($column) [expr {$column * $column_pitch}]}
for {set row -1} {$row <= $rows} {incr row} {set y($row) [expr {$row * $row_pitch}]}
set strip_left [expr {$x(0) - $strip - $outer_widening(left)}]
set strip_right [expr {$x($last_column) + $strip + $outer_widening(right)}]

# stop the strips a MIM space short of the bottom dummies, and join them over the top dummies
set strip_bottom [expr {$y(-1) + $strip_reach + $bottom_trim}]
set bar_top [expr {$y($rows) + $bar_reach}]
set bar_bottom [expr {$bar_top - $bar_height}]
set strip_top $bar_top
set left [expr {$x(-1) - $band_outer - $stretch(-1,0)}]
set right [expr {$x($columns) + $band_outer + $stretch(1,0)}]
set floor [expr {$y(-1) - $band_outer - $stretch(0,-1)}]
set ceiling [expr {$y($rows) + $band_outer + $stretch(0,1)}]
set bus_top [expr {$floor - 0.3}]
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
    rect metal6 $x1 $strip_bottom $x2 $strip_top
}
rect metal6 $strip_left $bar_bottom $strip_right $bar_top
pin top metal6 $strip_left $bar_bottom [expr {$strip_left + 1.0}] $bar_top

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

# draw a rectangle in a dummy's own frame: u runs to its far side, v along that side
proc far_rect {layer cx cy far_x far_y u1 v1 u2 v2} {
    if {$far_x != 0} {
        rect $layer [expr {min($cx + $far_x * $u1, $cx + $far_x * $u2)}] [expr {$cy + $v1}] \
            [expr {max($cx + $far_x * $u1, $cx + $far_x * $u2)}] [expr {$cy + $v2}]
    } else {
        rect $layer [expr {$cx + $v1}] [expr {min($cy + $far_y * $u1, $cy + $far_y * $u2)}] \
            [expr {$cx + $v2}] [expr {max($cy + $far_y * $u1, $cy + $far_y * $u2)}]
    }
}

# split a run of side dummies into pads of two, the last of three if the run is odd
proc side_groups {first last} {
    set groups {}
    for {set row $first} {$row <= $last} {incr row 2} {
        if {$last - $row == 2} {
            lappend groups [list $row $last]
            break
        }
        lappend groups [list $row [expr {min($row + 1, $last)}]]
    }
    return $groups
}

# list the dummies with their far side, their place in a shared pad, its last row and their via's shift
set dummies {}
foreach {column far_x runs} [list -1 -1 [list -1 $rows] $columns 1 [list -1 $rows]] {
    foreach {first last} $runs {
        foreach group [side_groups $first $last] {
            lassign $group low high
            for {set row $low} {$row <= $high} {incr row} {
                if {$row == $low} {
                    lappend dummies [list $column $row $far_x 0 first $high 0.24]
                } elseif {$row == $high} {
                    lappend dummies [list $column $row $far_x 0 last $high -0.24]
                } else {
                    lappend dummies [list $column $row $far_x 0 inner $high 0.0]
                }
            }
        }
    }
}
for {set column 0} {$column < $columns} {incr column} {
    lappend dummies [list $column -1 0 -1 end -1 0.0] [list $column $rows 0 1 end $rows 0.0]
}

# draw the dummy plates with a tab out to their via, and the vss bands on Metal5
foreach dummy $dummies {
    lassign $dummy column row far_x far_y role high shift
    set cx $x($column)
    set cy $y($row)
    set reach $stretch($far_x,$far_y)
    rect metal5 [expr {$cx - $plate}] [expr {$cy - $plate}] [expr {$cx + $plate}] [expr {$cy + $plate}]
    far_rect metal5 $cx $cy $far_x $far_y 0 -$plate [expr {$plate + $reach}] $plate
    far_rect metal5 $cx $cy $far_x $far_y $plate [expr {$shift - $via_half}] [expr {$band_inner + 0.2 + $reach}] [expr {$shift + $via_half}]
}
rect metal5 $left $floor [expr {$x(-1) - $band_inner - $stretch(-1,0)}] $ceiling
rect metal5 [expr {$x($columns) + $band_inner + $stretch(1,0)}] $floor $right $ceiling
rect metal5 $left $floor $right [expr {$y(-1) - $band_inner - $stretch(0,-1)}]
rect metal5 $left [expr {$y($rows) + $band_inner + $stretch(0,1)}] $right $ceiling
pin vss metal5 $left $floor [expr {$x(-1) - $band_inner - $stretch(-1,0)}] [expr {$floor + 0.6}]

# draw the vss dummies' pads on TopMetal1, two or three side dummies sharing one
foreach dummy $dummies {
    lassign $dummy column row far_x far_y role high shift
    set cx $x($column)
    set cy $y($row)
    set reach $stretch($far_x,$far_y)
    switch $role {
        end {far_rect metal6 $cx $cy $far_x $far_y [expr {$unit - $contact + $reach}] -$strip [expr {$pad_reach + $reach}] $strip}
        first {far_rect metal6 $cx $cy $far_x $far_y [expr {$unit - $contact + $reach}] [expr {$unit - $contact}] [expr {$pad_reach + $reach}] [expr {$y($high) - $cy - $unit + $contact}]}
    }
}

# place the dummies' TopVia1 on their tabs
foreach dummy $dummies {
    lassign $dummy column row far_x far_y role high shift
    set reach [expr {$via_reach + $stretch($far_x,$far_y)}]
    far_rect via5 $x($column) $y($row) $far_x $far_y [expr {$reach - $via_half}] [expr {$shift - $via_half}] [expr {$reach + $via_half}] [expr {$shift + $via_half}]
}

# paint the units, then the dummies with their contact on the far side
foreach entry $units {
    lassign $entry column row
    rect mimcc [expr {$x($column) - $unit}] [expr {$y($row) - $unit}] [expr {$x($column) + $unit}] [expr {$y($row) + $unit}]
}
foreach dummy $dummies {
    lassign $dummy column row far_x far_y role high shift
    set cx $x($column)
    set cy $y($row)
    set reach $stretch($far_x,$far_y)
    rect mimcap [expr {$cx - $unit}] [expr {$cy - $unit}] [expr {$cx + $unit}] [expr {$cy + $unit}]
    far_rect mimcap $cx $cy $far_x $far_y 0 -$unit [expr {$unit + $reach}] $unit
    set near [expr {$unit - $contact + $reach}]
    set far [expr {$unit + $reach}]
    switch $role {
        end {far_rect mimcc $cx $cy $far_x $far_y $near [expr {-$contact / 2}] $far [expr {$contact / 2}]}
        first {far_rect mimcc $cx $cy $far_x $far_y $near [expr {$unit - $contact}] $far $unit}
        last {far_rect mimcc $cx $cy $far_x $far_y $near -$unit $far [expr {$contact - $unit}]}
        inner {far_rect mimcc $cx $cy $far_x $far_y $near [expr {-$contact / 2}] $far [expr {$contact / 2}]}
    }
}

# ring the block with a substrate tie and step it up to the Metal5 band
set margin 3.0
set west [expr {$left - $margin}]
set east [expr {$right + 1.0}]
set south [expr {$bus_bottom - 1.0}]
set north [expr {$ceiling + 1.0}]
foreach {x1 y1 x2 y2} [list \
        [expr {$west - 0.5}] [expr {$south - 0.5}] [expr {$east + 0.5}] $south \
        [expr {$west - 0.5}] $north [expr {$east + 0.5}] [expr {$north + 0.5}] \
        [expr {$west - 0.5}] $south $west $north \
        $east $south [expr {$east + 0.5}] $north] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
set step [expr {$floor + 0.3}]
rect metal1 [expr {$west - 0.5}] [expr {$step - 0.15}] [expr {$west + 0.6}] [expr {$step + 0.15}]
rect metal2 [expr {$west + 0.25}] [expr {$step - 0.15}] [expr {$west + 1.05}] [expr {$step + 0.15}]
rect metal3 [expr {$west + 0.75}] [expr {$step - 0.15}] [expr {$west + 1.55}] [expr {$step + 0.15}]
rect metal4 [expr {$west + 1.25}] [expr {$step - 0.15}] [expr {$west + 2.05}] [expr {$step + 0.15}]
rect metal5 [expr {$west + 1.75}] [expr {$step - 0.15}] $left [expr {$step + 0.15}]
rect via1 [expr {$west + 0.3}] [expr {$step - 0.1}] [expr {$west + 0.5}] [expr {$step + 0.1}]
rect via2 [expr {$west + 0.8}] [expr {$step - 0.1}] [expr {$west + 1.0}] [expr {$step + 0.1}]
rect via3 [expr {$west + 1.3}] [expr {$step - 0.1}] [expr {$west + 1.5}] [expr {$step + 0.1}]
rect via4 [expr {$west + 1.8}] [expr {$step - 0.1}] [expr {$west + 2.0}] [expr {$step + 0.1}]

# write the layout
select top cell
puts [format "dac_array: %d units, %.2f x %.2f um" [llength $units] [expr {$east - $west + 1.0}] [expr {$north - $south + 1.0}]]
gds write $output
quit -noprompt
