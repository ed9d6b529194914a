# Bootstrapped sampling switch

# Devices stand in one row with their gates up. Every terminal drops to a
# Metal1 pad and rises on a Metal2 stub to its net's Metal3 track in the channel
# above the row. The capacitors sit over the channel and reach their tracks on
# Metal4. Sizes come from the schematic's netlist, wiring from the lists below.

set netlist $env(LEAF_NETLIST)
set output $env(LEAF_GDS)

# row, left to right: a device with its drain, gate and source nets, or a well
# with its body net, which holds the devices up to its end
set row {
    {switch Mswitch vin gate vout}
    {device Minput vin gate bottom}
    {device Mguard gate vdda mid}
    {device Mclamp gate pgate bottom}
    {device Mfollow pgate gate bottom}
    {well pgate}
    {device Mkick bottom smp_b pgate}
    {end}
    {well top}
    {device Mtop gate pgate top}
    {device Mtop_off pgate gate top}
    {device Mcharge top gate vdda}
    {end}
    {device Mbottom bottom late vss}
    {device Mdischarge mid late vss}
    {device Mdelay_n late smp vss}
    {device Mbuffer_n kick_b smp_b vss}
    {device Mkick_n kick kick_b vss}
    {well vdda}
    {device Mlift mid smp_b vdda}
    {device Mdelay_p late smp vdda}
    {device Mbuffer_p kick_b smp_b vdda}
    {device Mkick_p kick kick_b vdda}
    {end}
}

# capacitors, left to right: top plate net, bottom plate net and the device
# whose left edge the plate starts from, where room allows
set capacitors {
    {Ckick pgate kick Mclamp}
    {Cboot top bottom Mtop}
    {Cbottom bottom vss Mbottom}
    {Cdelay late vdda Mdelay_n}
    {Cmid mid vss Mlift}
}

# Channel tracks from the row upward. A kick of pgate at the start of track
# turns Mtop on, and every femtofarad on pgate weakens it, so pgate lies
# nearest the row and two tracks from the gate, away from top and bottom,
# which rise against the kick. Mid lies between the supplies, because its
# small capacitor is all that holds it.
set tracks {pgate vin gate top bottom late smp smp_b kick kick_b vdda mid vss clk}
set ports {vin vout smp smp_b clk vdda vss}

set device_gap 1.5
set well_gap 2.4
set well_margin 0.4
set pad_y -0.6
set vout_y -1.3
set tie_low -2.0
set stub_offset 0.6
set stub_space 0.6
set track_pitch 1.0
set cap_gap 2.0
set plate_margin 0.6

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc label_at {path} {
    findlabel $path
    return [lrange [box values] 0 1]
}

# read the device sizes from the netlist
set sizes {}
set channel [open $netlist]
while {[gets $channel line] >= 0} {
    if {![regexp {^X(\S+)\s} $line -> name]} continue
    set parameters [dict create model [lindex $line [expr {[lsearch -regexp $line {=}] - 1}]]]
    foreach word $line {
        if {[regexp {^(\w+)=([0-9.eE+-]+)u?$} $word -> key value]} {dict set parameters $key $value}
    }
    dict set sizes $name $parameters
}
close $channel
puts "bootswitch sizes: [dict size $sizes] devices read from $netlist"

proc size_of {name key} {
    global sizes
    if {![dict exists $sizes $name $key]} {error "no $key for $name in the netlist"}
    return [dict get $sizes $name $key]
}

drc off
snap internal
box values 0 0 0 0
cellname rename (UNNAMED) bootswitch
load bootswitch
snap user
grid 0.005um

# make one cell for every transistor, one finger width per finger
foreach item $row {
    if {[lindex $item 0] ni {switch device}} continue
    set name [lindex $item 1]
    set model [size_of $name model]
    set fingers [expr {int([size_of $name ng])}]
    if {[size_of $name m] != 1} {error "$name has m [size_of $name m], draw the copies instead"}
    set width [expr {double([size_of $name w]) / $fingers}]
    set cell($name) [magic::gencell_makecell sg13g2::$model w $width l [size_of $name l] nf $fingers m 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 1]
    set type($name) [expr {[string match *pmos $model] ? "pmos" : "nmos"}]
    load bootswitch
}

# place the row on y = 0 and find the terminals
set x 0.0
set stubs {}
set wells {}
set ties {}
set well_net ""
set previous none
set gate_tops {}
foreach item $row {
    set kind [lindex $item 0]
    if {$kind eq "well"} {
        if {$previous in {device switch}} {
            set x [expr {$x + $well_gap}]
            lappend ties [expr {$x - $well_gap / 2}]
        }
        set well_net [lindex $item 1]
        set well_left $x
        set x [expr {$x + $well_margin}]
        set previous well
        continue
    }
    if {$kind eq "end"} {
        set tap_x [expr {$x + $stub_offset + 0.6}]
        lappend wells [list $well_net $well_left [expr {$tap_x + 0.2 + $well_margin}] $tap_x]
        lappend stubs [list $tap_x $well_net 0.5]
        set x [expr {$tap_x + 0.2 + $well_margin + $well_gap}]
        lappend ties [expr {$x - $well_gap / 2}]
        set well_net ""
        set previous end
        continue
    }
    lassign $item kind name drain gate source
    if {$previous in {device switch}} {set x [expr {$x + $device_gap}]}
    box ${x}um 0um ${x}um 0um
    getcell $cell($name)
    identify $name
    select cell $name
    lassign [box values] left bottom right top
    set x $right
    set previous $kind
    if {$type($name) eq "pmos" && $well_net eq ""} {error "$name is a PMOS outside a well"}
    if {$type($name) eq "nmos" && $well_net ne ""} {error "$name is an NMOS inside the $well_net well"}

    # find the gate contacts and the drain and source columns
    set fingers [expr {int([size_of $name ng])}]
    if {$fingers == 1} {
        set columns [list [label_at $name/D] [label_at $name/S]]
        set gates [list [label_at $name/G]]
    } else {
        set columns {}
        set gates {}
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend columns [label_at $name/[expr {$finger % 2 ? "S" : "D"}]$finger]
            lappend gates [label_at $name/G$finger]
        }
        set pitch [expr {[lindex $columns 1 0] - [lindex $columns 0 0]}]
        lappend columns [list [expr {[lindex $columns end 0] + $pitch}] [lindex $columns 0 1]]
    }
    set gate_y [lindex $gates 0 1]
    set gate_x [expr {([lindex $gates 0 0] + [lindex $gates end 0]) / 2.0}]

    # join the gate contacts and lift them to a Via1 pad
    rect metal1 [expr {[lindex $gates 0 0] - 0.13}] [expr {$gate_y - 0.08}] [expr {[lindex $gates end 0] + 0.13}] [expr {$gate_y + 0.08}]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.08}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.5}]
    lappend stubs [list $gate_x $gate [expr {$gate_y + 0.35}]]
    lappend gate_tops [expr {$gate_y + 0.5}]

    if {$kind eq "switch"} {
        # comb the drains into a wide vin bar and the sources into a vout bar below it
        set first [lindex $columns 0 0]
        set last [lindex $columns end 0]
        set stub_x [expr {$first - 0.6}]
        set vout_columns {}
        for {set index 0} {$index < [llength $columns]} {incr index} {
            lassign [lindex $columns $index] cx cy
            if {$index % 2 == 0} {
                rect metal1 [expr {$cx - 0.13}] $pad_y [expr {$cx + 0.13}] $cy
            } else {
                set length [expr {double([size_of $name w]) / $fingers / 2 - 0.25}]
                for {set via_y [expr {$cy - $length + 0.1}]} {$via_y <= $cy + $length - 0.1 + 1e-6} {set via_y [expr {$via_y + 0.42}]} {
                    square via1 $cx $via_y 0.1
                }
                rect metal2 [expr {$cx - 0.15}] [expr {$vout_y - 0.2}] [expr {$cx + 0.15}] [expr {$cy + $length + 0.05}]
                lappend vout_columns $cx
            }
        }
        rect metal1 [expr {$stub_x - 0.15}] [expr {$pad_y - 0.2}] [expr {$last + 0.13}] [expr {$pad_y + 0.2}]
        lappend stubs [list $stub_x $drain $pad_y]
        set vin_bar [list [expr {$stub_x - 0.15}] [expr {$pad_y - 0.2}] [expr {$stub_x + 0.45}] [expr {$pad_y + 0.2}]]
        set vout_bar [list [expr {[lindex $vout_columns 0] - 0.15}] [expr {$vout_y - 0.2}] [expr {[lindex $vout_columns end] + 0.15}] [expr {$vout_y + 0.2}]]
        rect metal2 {*}$vout_bar
        continue
    }

    # drop drain and source to pads beside the device
    foreach column [list [lindex $columns 0] [lindex $columns end]] net [list $drain $source] side {-1 1} {
        lassign $column cx cy
        set stub_x [expr {$cx + $side * $stub_offset}]
        rect metal1 [expr {$cx - 0.13}] [expr {$pad_y - 0.15}] [expr {$cx + 0.13}] $cy
        rect metal1 [expr {min($cx, $stub_x) - 0.15}] [expr {$pad_y - 0.15}] [expr {max($cx, $stub_x) + 0.15}] [expr {$pad_y + 0.15}]
        lappend stubs [list $stub_x $net $pad_y]
    }
}
set row_right $x
set row_left [expr {-$well_gap / 2}]
puts [format "bootswitch row: %d stubs over %.2f um" [llength $stubs] $row_right]
lappend ties $row_left [expr {$row_right + $well_gap / 2}]

# check that no two stubs come too close
set sorted [lsort -real -index 0 $stubs]
for {set index 1} {$index < [llength $sorted]} {incr index} {
    set gap [expr {[lindex $sorted $index 0] - [lindex $sorted [expr {$index - 1}] 0]}]
    if {$gap < $stub_space - 1e-6} {
        error "stubs of [lindex $sorted [expr {$index - 1}] 1] and [lindex $sorted $index 1] are [format %.3f $gap] um apart"
    }
}

# draw the wells and their taps on the body net
set row_top 0.0
foreach item $row {
    if {[lindex $item 0] in {switch device}} {
        select cell [lindex $item 1]
        set row_top [expr {max($row_top, [lindex [box values] 3])}]
    }
}
foreach well $wells {
    lassign $well net well_left well_right tap_x
    rect nwell $well_left -0.3 $well_right [expr {$row_top + 0.3}]
    rect nsd [expr {$tap_x - 0.2}] 0.1 [expr {$tap_x + 0.2}] 0.9
    rect metal1 [expr {$tap_x - 0.2}] 0.1 [expr {$tap_x + 0.2}] 0.9
    rect nsc [expr {$tap_x - 0.1}] 0.2 [expr {$tap_x + 0.1}] 0.8
    square metal1 $tap_x 0.5 0.2
}

# ring the row with substrate ties, with a post between the wells
set tie_high [expr {max([tcl::mathfunc::max {*}$gate_tops], $row_top) + 0.6}]
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
set ring_left [expr {$row_left - 0.2}]
set ring_right [expr {$row_right + $well_gap / 2 + 0.2}]
tie $ring_left [expr {$tie_low - 0.2}] $ring_right [expr {$tie_low + 0.2}]
tie $ring_left [expr {$tie_high - 0.2}] $ring_right [expr {$tie_high + 0.2}]
foreach tie_x [lsort -unique -real $ties] {
    tie [expr {$tie_x - 0.2}] $tie_low [expr {$tie_x + 0.2}] $tie_high
    lappend stubs [list $tie_x vss $tie_high]
}

# set the tracks of the nets in use
set used {}
foreach stub $stubs {lappend used [lindex $stub 1]}
foreach capacitor $capacitors {lappend used {*}[lrange $capacitor 1 2]}
lappend used {*}$ports
set track_y [expr {$tie_high + 0.9}]
foreach net $tracks {
    if {$net ni $used} continue
    set track($net) $track_y
    set track_y [expr {$track_y + $track_pitch}]
}
foreach net [lsort -unique $used] {
    if {![info exists track($net)] && $net ne "vout"} {error "net $net has no track"}
}
set channel_top [expr {$track_y - $track_pitch + 0.3}]
puts "bootswitch channel: [array size track] tracks"

# place the capacitors over the channel, each with its top plate island below it
set island_y [expr {$channel_top + 1.3}]
set plate_bottom [expr {$island_y + 0.5 + 0.8}]
set risers {}
set plate_left $row_left
foreach capacitor $capacitors {
    lassign $capacitor name top_net bottom_net above
    select cell $above
    set plate_left [expr {max($plate_left, [lindex [box values] 0])}]
    set side [size_of $name w]
    if {abs([size_of $name l] - $side) > 1e-6} {error "$name is not square"}
    if {[size_of $name m] != 1} {error "$name has m [size_of $name m], draw the copies instead"}
    set x0 [expr {$plate_left + $plate_margin}]
    set y0 [expr {$plate_bottom + $plate_margin}]
    set plate_right [expr {$x0 + $side + $plate_margin}]
    set bottom_x [expr {$plate_left + 0.5}]
    set top_x [expr {$plate_left + 2.1}]

    # draw the bottom plate and its Via4
    rect metal5 $plate_left $plate_bottom $plate_right [expr {$y0 + $side + $plate_margin}]
    square via4 $bottom_x [expr {$plate_bottom + 0.4}] 0.1
    lappend risers [list $bottom_x $bottom_net [expr {$plate_bottom + 0.55}]]

    # draw the top plate's island, TopVia1 and TopMetal1 over the MIM
    square metal5 $top_x $island_y 0.5
    square via5 $top_x $island_y 0.31
    square via4 $top_x $island_y 0.1
    rect metal6 [expr {min($x0, $top_x - 0.82)}] [expr {$island_y - 0.82}] [expr {max($x0 + $side, $top_x + 0.82)}] [expr {$y0 + $side}]
    lappend risers [list $top_x $top_net [expr {$island_y + 0.15}]]
    set mim($name) [list $x0 $y0 $side]
    set plate_left [expr {$plate_right + $cap_gap}]
}

puts "bootswitch capacitors: [array size mim] placed over the channel"

# run every track from its first to its last connection, ports from the left edge
foreach net [array names track] {
    set xs {}
    foreach stub $stubs {if {[lindex $stub 1] eq $net} {lappend xs [lindex $stub 0]}}
    foreach riser $risers {if {[lindex $riser 1] eq $net} {lappend xs [lindex $riser 0]}}
    if {$net in $ports} {lappend xs [expr {$ring_left + 0.15}]}
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$high - $low < 1.0} {set high [expr {$low + 1.0}]}
    rect metal3 $low [expr {$track($net) - 0.15}] $high [expr {$track($net) + 0.15}]
    set track_left($net) $low
}

# raise every stub to its track on Metal2
foreach stub $stubs {
    lassign $stub sx net sy
    square via1 $sx $sy 0.1
    square metal2 $sx $sy 0.15
    rect metal2 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] $track($net)
    square metal2 $sx $track($net) 0.15
    square via2 $sx $track($net) 0.1
}

# drop every riser to its track on Metal4
foreach riser $risers {
    lassign $riser rx net ry
    rect metal4 [expr {$rx - 0.15}] [expr {$track($net) - 0.15}] [expr {$rx + 0.15}] $ry
    square via3 $rx $track($net) 0.1
}

# paint the MIM last, after the plates around it
foreach name [array names mim] {
    lassign $mim($name) x0 y0 side
    rect mimcc $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]
}

# label the ports, vin and vout on the switch's own bars
pin vin metal1 {*}$vin_bar
pin vout metal2 {*}$vout_bar
foreach net {smp smp_b clk vdda vss} {
    set low $track_left($net)
    pin $net metal3 $low [expr {$track($net) - 0.15}] [expr {$low + 0.6}] [expr {$track($net) + 0.15}]
}

# name the inner nets on their tracks, so probes find them under a layout fault
foreach net {gate top bottom pgate mid late} {
    set low $track_left($net)
    box [on_grid $low]um [on_grid [expr {$track($net) - 0.15}]]um [on_grid [expr {$low + 0.3}]]um [on_grid [expr {$track($net) + 0.15}]]um
    label $net c metal3
}

# check the layout with the full rules
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
if {$errors > 0} {
    puts "bootswitch DRC: $errors errors"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach place [lrange $boxes 0 5] {puts "    at $place"}
    }
    error "bootswitch has $errors DRC errors in Magic's full rules"
}
puts "bootswitch DRC: no errors in Magic's full rules"

# write the layout
select top cell
lassign [box values] left bottom right top
gds write $output
puts [format "bootswitch: %d transistors, %d capacitors, %.2f x %.2f um" \
    [llength [array names cell]] [llength $capacitors] [expr {$right - $left}] [expr {$top - $bottom}]]
quit -noprompt
