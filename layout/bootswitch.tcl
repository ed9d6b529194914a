# Bootstrapped sampling switch

# Devices stand in one row with their gates up. Terminals drop to Metal1 pads,
# and most rise on a Metal2 stub to their net's Metal3 track in the channel
# above the row. The capacitors sit over the channel and reach their tracks on
# Metal4. Pgate and kick run on short bars below the row instead, with Ckick
# under the pgate devices. Sizes come from the schematic's netlist, wiring from
# the lists below.

set netlist $env(LEAF_NETLIST)
set output $env(LEAF_GDS)

# row, left to right: a device with its drain, gate and source nets, or a well
# with its body net, which holds the devices up to its end. A substrate tie
# stands between a well and its neighbour unless a join gives a closer gap.
set row {
    {switch Mswitch vin gate vout}
    {device Minput vin gate bottom}
    {device Mguard gate vdda mid}
    {device Mfollow bottom gate pgate}
    {device Mclamp gate pgate bottom}
    {join 1.2}
    {well pgate}
    {device Mkick bottom smp_b pgate}
    {end}
    {join 1.8}
    {well top}
    {device Mtop_off pgate gate top}
    {device Mtop gate pgate top}
    {device Mcharge top gate vdda}
    {end}
    {device Mbottom bottom late vss}
    {device Mkick_n kick kick_b vss}
    {device Mbuffer_n kick_b smp_b vss}
    {well vdda}
    {device Mkick_p kick kick_b vdda}
    {device Mbuffer_p kick_b smp_b vdda}
    {device Mlift mid smp_b vdda}
    {device Mdelay_p late smp vdda}
    {end}
    {device Mdischarge mid late vss}
    {device Mdelay_n late smp vss}
}

# capacitors, left to right: top plate net, bottom plate net and the device
# whose left edge the plate starts from, where room allows
set capacitors {
    {Cboot top bottom Mtop_off}
    {Cbottom bottom vss Mbottom}
    {Cmid mid vss Mlift}
    {Cdelay late vdda Mdelay_n}
}

# Channel tracks in the order they are packed, nearest the row first. Late and
# kick_b keep away from the edges of opposite sense (late from smp, kick_b from
# smp_b), which would throw them past the rails, and smp_b runs between vdda
# and vss, away from smp.
set tracks {kick_b gate top bottom late mid vin vdda smp_b vss smp clk}

# Bars below the row, net and layer. The kick's share that reaches pgate falls
# with every femtofarad on pgate, so pgate stays off the channel and meets
# Ckick's top plate straight below its devices, and kick reaches the plate on
# Metal3 over the pgate bar.
set bars {pgate metal2 kick metal3}
set bar_y -1.3
set kick_capacitor Ckick
set ports {vin vout smp smp_b clk vdda vss}

set device_gap 1.5
set well_gap 2.4
set well_margin 0.31
set pad_y -0.6
set vout_y -1.3
set tie_low -2.0
set stub_offset 0.6
set stub_space 0.6
set track_pitch 1.0
set track_space 0.6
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
set drops {}
set join_gap ""
proc boundary {} {
    global x well_gap join_gap ties
    if {$join_gap ne ""} {
        set x [expr {$x + $join_gap}]
        set join_gap ""
        return
    }
    set x [expr {$x + $well_gap}]
    lappend ties [expr {$x - $well_gap / 2}]
}
foreach item $row {
    set kind [lindex $item 0]
    if {$kind eq "join"} {
        set join_gap [lindex $item 1]
        continue
    }
    if {$kind eq "well"} {
        if {$previous in {device switch end}} boundary
        set well_net [lindex $item 1]
        set well_left $x
        set x [expr {$x + $well_margin}]
        set previous well
        continue
    }
    if {$kind eq "end"} {
        set tap_x [expr {$x + $stub_offset + 0.6}]
        lappend wells [list $well_net $well_left [expr {$tap_x + 0.2 + $well_margin}] $tap_x]

        # join the tap to a source pad on its own net, or give it a stub
        if {[lindex $stubs end 1] eq $well_net} {
            set pad_x [lindex $stubs end 0]
            rect metal1 [expr {$pad_x - 0.15}] [expr {$pad_y - 0.15}] [expr {$tap_x + 0.2}] [expr {$pad_y + 0.15}]
            rect metal1 [expr {$tap_x - 0.2}] [expr {$pad_y - 0.15}] [expr {$tap_x + 0.2}] 0.9
        } else {
            lappend stubs [list $tap_x $well_net 0.5]
        }
        set x [expr {$tap_x + 0.2 + $well_margin}]
        set well_net ""
        set previous end
        continue
    }
    lassign $item kind name drain gate source
    if {$previous in {device switch}} {set x [expr {$x + $device_gap}]}
    if {$previous eq "end"} boundary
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

    # drop drain and source to pads beside the device, an NMOS source on vss
    # straight down to the tie ring on Metal1
    foreach column [list [lindex $columns 0] [lindex $columns end]] net [list $drain $source] side {-1 1} {
        lassign $column cx cy
        set stub_x [expr {$cx + $side * $stub_offset}]
        rect metal1 [expr {$cx - 0.13}] [expr {$pad_y - 0.15}] [expr {$cx + 0.13}] $cy
        rect metal1 [expr {min($cx, $stub_x) - 0.15}] [expr {$pad_y - 0.15}] [expr {max($cx, $stub_x) + 0.15}] [expr {$pad_y + 0.15}]
        if {$net eq "vss" && $well_net eq ""} {
            rect metal1 [expr {$stub_x - 0.15}] $tie_low [expr {$stub_x + 0.15}] $pad_y
            lappend drops $stub_x
            continue
        }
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

# place the capacitors along the row, each from its device's left edge
set plates {}
set plate_left $row_left
foreach capacitor $capacitors {
    lassign $capacitor name top_net bottom_net above
    select cell $above
    set plate_left [expr {max($plate_left, [lindex [box values] 0])}]
    set side [size_of $name w]
    if {abs([size_of $name l] - $side) > 1e-6} {error "$name is not square"}
    if {[size_of $name m] != 1} {error "$name has m [size_of $name m], draw the copies instead"}
    set x0 [expr {$plate_left + $plate_margin}]
    set plate_right [expr {$x0 + $side + $plate_margin}]
    lappend plates [list $name $top_net $bottom_net $plate_left $plate_right \
        [expr {$plate_left + 0.5}] [expr {$plate_left + 2.1}]]
    set plate_left [expr {$plate_right + $cap_gap}]
}

# gather the places that each net reaches in the channel
set used {}
foreach stub $stubs {
    lappend used [lindex $stub 1]
    lappend reach([lindex $stub 1]) [lindex $stub 0]
}
foreach plate $plates {
    lassign $plate name top_net bottom_net plate_left plate_right bottom_x top_x
    lappend used $top_net $bottom_net
    lappend reach($bottom_net) $bottom_x
    lappend reach($top_net) $top_x
}
foreach net $ports {
    lappend used $net
    lappend reach($net) [expr {$ring_left + 0.15}]
}
foreach net [lsort -unique $used] {
    if {$net ni $tracks && $net ne "vout" && ![dict exists $bars $net]} {error "net $net has no track"}
}

# Pack the tracks from the row upward in the order of the list, each net on
# the lowest track where it clears the nets already there. Local nets then sit
# close to the row and their stubs stay short.
set track_count 0
foreach net $tracks {
    if {$net ni $used || ![info exists reach($net)]} continue
    set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.15}]
    if {$high - $low < 1.0} {set high [expr {$low + 1.0}]}
    for {set level 0} {1} {incr level} {
        set free 1
        if {[info exists spans($level)]} {
            foreach span $spans($level) {
                lassign $span other_low other_high
                if {$low < $other_high + $track_space && $high > $other_low - $track_space} {set free 0}
            }
        }
        if {$free} break
    }
    lappend spans($level) [list $low $high]
    set track($net) [expr {$tie_high + 0.9 + $level * $track_pitch}]
    set track_span($net) [list $low $high]
    set track_count [expr {max($track_count, $level + 1)}]
}
set channel_top [expr {$tie_high + 0.9 + ($track_count - 1) * $track_pitch + 0.3}]
puts "bootswitch channel: [array size track] nets on $track_count tracks"

# draw the capacitors over the channel, each with its top plate island below it
set island_y [expr {$channel_top + 1.3}]
set plate_bottom [expr {$island_y + 0.5 + 0.8}]
set risers {}
foreach plate $plates {
    lassign $plate name top_net bottom_net plate_left plate_right bottom_x top_x
    set side [size_of $name w]
    set x0 [expr {$plate_left + $plate_margin}]
    set y0 [expr {$plate_bottom + $plate_margin}]

    # draw the bottom plate and its Via4
    rect metal5 $plate_left $plate_bottom $plate_right [expr {$y0 + $side + $plate_margin}]
    square via4 $bottom_x [expr {$plate_bottom + 0.4}] 0.1
    lappend risers [list $bottom_x $bottom_net [expr {$plate_bottom + 0.55}]]

    # draw the top plate's island, TopVia1 and TopMetal1 over the MIM
    square metal5 $top_x $island_y 0.5
    square via5 $top_x $island_y 0.31
    square via4 $top_x $island_y 0.1
    rect metal6 [expr {min($x0, $top_x - 0.82)}] $y0 [expr {max($x0 + $side, $top_x + 0.82)}] [expr {$y0 + $side}]
    rect metal6 [expr {$top_x - 0.82}] [expr {$island_y - 0.82}] [expr {$top_x + 0.82}] $y0
    lappend risers [list $top_x $top_net [expr {$island_y + 0.15}]]
    set mim($name) [list $x0 $y0 $side]
}

# Hang Ckick below the pgate bar with its top plate island at the bar's left
# end, and its bottom plate riser at the right.
set name $kick_capacitor
set side [size_of $name w]
if {abs([size_of $name l] - $side) > 1e-6} {error "$name is not square"}
if {[size_of $name m] != 1} {error "$name has m [size_of $name m], draw the copies instead"}
set pgate_xs {}
foreach stub $stubs {if {[lindex $stub 1] eq "pgate"} {lappend pgate_xs [lindex $stub 0]}}
set pgate_low [tcl::mathfunc::min {*}$pgate_xs]
set pgate_high [tcl::mathfunc::max {*}$pgate_xs]
set top_x $pgate_low
set plate_left [expr {$top_x - 0.82 - $plate_margin}]
set x0 [expr {$plate_left + $plate_margin}]
set plate_right [expr {$x0 + $side + $plate_margin}]
set bottom_x [expr {$plate_right - 0.5}]
set island_y [expr {$bar_y - 1.2}]
set plate_top [expr {$island_y - 0.5 - 0.8}]
set plate_low [expr {$plate_top - $side - 2 * $plate_margin}]
set y0 [expr {$plate_low + $plate_margin}]
rect metal5 $plate_left $plate_low $plate_right $plate_top
square via4 $bottom_x [expr {$plate_top - 0.4}] 0.1
lappend risers [list $bottom_x kick [expr {$plate_top - 0.55}]]
square metal5 $top_x $island_y 0.5
square via5 $top_x $island_y 0.31
square via4 $top_x $island_y 0.1
rect metal6 $x0 $y0 [expr {max($x0 + $side, $top_x + 0.82)}] [expr {$y0 + $side}]
rect metal6 [expr {$top_x - 0.82}] [expr {$y0 + $side}] [expr {$top_x + 0.82}] [expr {$island_y + 0.82}]
lappend risers [list $top_x pgate [expr {$island_y - 0.15}]]
set mim($name) [list $x0 $y0 $side]

# Shield the pgate bar with kick, on Metal3 above it and Metal1 below it. The
# bar's own capacitance then couples to the kick, which moves with pgate at
# the hold edge, instead of to the substrate.
set shield_left [expr {$pgate_low - 0.3}]
set shield_right [expr {$pgate_high + 0.9}]
foreach place [concat $drops $ties] {
    if {$place > $shield_left - 0.5 && $place < $shield_right + 0.5} {error "a tie at $place um crosses the kick shield"}
}
rect metal1 $shield_left [expr {$bar_y - 0.25}] $shield_right [expr {$bar_y + 0.25}]
set via_x [expr {$pgate_high + 0.65}]
square via1 $via_x $bar_y 0.1
square metal2 $via_x $bar_y 0.2
square via2 $via_x $bar_y 0.1
lappend risers [list $via_x kick $bar_y]
set kick_shield [list [expr {$top_x + 0.55}] [expr {$pgate_high + 0.2}]]

puts "bootswitch capacitors: [array size mim] placed"

# run every bar from its first to its last connection
foreach {net layer} $bars {
    set xs {}
    foreach stub $stubs {if {[lindex $stub 1] eq $net} {lappend xs [lindex $stub 0]}}
    foreach riser $risers {if {[lindex $riser 1] eq $net} {lappend xs [lindex $riser 0]}}
    set bar_left($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set bar_right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$net eq "kick"} {
        set bar_left($net) [expr {min($bar_left($net), [lindex $kick_shield 0])}]
        set bar_right [expr {max($bar_right, [lindex $kick_shield 1])}]
        rect $layer $bar_left($net) [expr {$bar_y - 0.3}] $bar_right [expr {$bar_y + 0.3}]
    }
    rect $layer $bar_left($net) [expr {$bar_y - 0.15}] $bar_right [expr {$bar_y + 0.15}]
    puts [format "bootswitch bar: %s %.2f um on %s" $net [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] + 0.3}] $layer]
}

# draw every track over its span
foreach net [array names track] {
    lassign $track_span($net) low high
    rect metal3 $low [expr {$track($net) - 0.15}] $high [expr {$track($net) + 0.15}]
    set track_left($net) $low
}

# raise every stub to its track on Metal2, or drop it to its bar
foreach stub $stubs {
    lassign $stub sx net sy
    square via1 $sx $sy 0.1
    square metal2 $sx $sy 0.15
    if {[dict exists $bars $net]} {
        rect metal2 [expr {$sx - 0.1}] $bar_y [expr {$sx + 0.1}] $sy
        square metal2 $sx $bar_y 0.15
        if {[dict get $bars $net] eq "metal3"} {square via2 $sx $bar_y 0.1}
        continue
    }
    rect metal2 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] $track($net)
    square metal2 $sx $track($net) 0.15
    square via2 $sx $track($net) 0.1
}

# drop every riser to its track on Metal4, or raise it to its bar
foreach riser $risers {
    lassign $riser rx net ry
    if {[dict exists $bars $net]} {
        if {$ry == $bar_y} continue
        rect metal4 [expr {$rx - 0.15}] $ry [expr {$rx + 0.15}] [expr {$bar_y + 0.15}]
        square via3 $rx $bar_y 0.1
        if {[dict get $bars $net] eq "metal2"} {
            rect metal3 [expr {$rx - 0.25}] [expr {$bar_y - 0.15}] [expr {$rx + 0.25}] [expr {$bar_y + 0.15}]
            square via2 $rx $bar_y 0.1
        }
        continue
    }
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
foreach net {gate top bottom mid late kick_b} {
    set low $track_left($net)
    box [on_grid $low]um [on_grid [expr {$track($net) - 0.15}]]um [on_grid [expr {$low + 0.3}]]um [on_grid [expr {$track($net) + 0.15}]]um
    label $net c metal3
}
foreach {net layer} $bars {
    set low $bar_left($net)
    box [on_grid $low]um [on_grid [expr {$bar_y - 0.15}]]um [on_grid [expr {$low + 0.3}]]um [on_grid [expr {$bar_y + 0.15}]]um
    label $net c $layer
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
    [llength [array names cell]] [array size mim] [expr {$right - $left}] [expr {$top - $bottom}]]
quit -noprompt
