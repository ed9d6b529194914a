# StrongARM latch leaf

# The latch is drawn as two rows, the NMOS row at the bottom and the PMOS row
# over it drawn upside down, so the gates of both rows face one channel
# between them. Every finger is its own instance of the kit's generator, and
# both rows are mirror images about x = 0, the p side on the left. The S/D
# terminals go to Metal2 tracks on the outer side of their row, the supplies
# straight to the tap strips, and the gates of both rows to shared Metal2
# tracks in the channel. Tracks are packed side by side where their spans do
# not meet, and a net on more than one group of tracks is joined by a Metal3
# riser. Sizes come from the schematic's netlist, so a size change is made
# there alone.

set netlist $env(LEAF_NETLIST)
set output $env(LEAF_GDS)

set track_pitch 0.75
set half_track 0.105
set stub_half 0.11
set min_track 0.7
set track_space 0.3
set riser_pitch 0.8

# The generator's PMOS cells carry 0.36 um of well margin on each side, so
# neighbouring PMOS fingers overlap by a negative gap, down to the diffusion
# spacing and the stub spacing of their terminals.
set device_gap(n) 0.25
set device_gap(p) -0.35

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# read the devices and ports from the netlist
set channel [open $netlist]
while {[gets $channel line] >= 0} {
    if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
        set ports $names
    } elseif {[regexp -nocase {^X(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name d g s b device_model params]} {
        set terminals($name) [list $d $g $s $b]
        set model($name) $device_model
        foreach {key value} [string map {= " "} $params] {set param($name,$key) [string trimright $value u]}
    }
}
close $channel
for {set index 1} {$index <= 21} {incr index} {
    if {![info exists terminals(M$index)]} {error "M$index is not in $netlist"}
}

# rows from the bottom: type, one finger a slot, and the device whose fingers
# are centred on the axis
# The right half is the mirror image of the left with every p net exchanged
# for its n net, which keeps the systematic offset of the extracted latch
# under 0.16 mV at the top plates. From the axis outwards: the clock
# inverter, the NOR devices gated by the outputs, those gated by the cross
# nodes, the cross devices, then the resets, the input pair and the tail
# switch. The input pair has no dummies, because its edge fingers are mirror
# images.
set rows [list \
    [list n {M10 {M12 flip} M8 {M16 flip} M17 {M2 flip} M2 {M21 flip} M20 {M9 flip} M13 {M11 flip}} M2] \
    [list p {{M3 flip} M4 {M4 flip} {M6 flip} {M14 flip} {M15 flip} {M1 flip} M1 M19 M18 M7 M5 {M5 flip} M3} M1]]

# risers at fixed places
# The cross and output nets rise on the side of their gates, so their gate
# tracks stay on one side of the axis and their S/D tracks cross it, in both
# S/D groups.
set risers_fixed [list clk_b 0.0 outp 1.2 outn -1.2 cross_p 2.0 cross_n -2.0]

# devices whose instances are named after them, for the layout plot
set named_devices {M4 M5 M6 M7 M8 M9}

# pairs whose tracks are drawn as mirror images about the axis
set mirrored_pairs {{cross_p cross_n} {outp outn} {nor_p nor_n} {side_p side_n} {inn inp}}

drc off
snap internal
box values 0 0 0 0
cellname rename (UNNAMED) latch
load latch
snap user
grid 0.005um

# make one generator cell a size and type, and note its terminal labels
proc finger_cell {type width length} {
    global cell_of label_at
    set key "$type $width $length"
    if {[info exists cell_of($key)]} {return $cell_of($key)}
    set cell [magic::gencell_makecell sg13g2::sg13_lv_[expr {$type eq "n" ? "nmos" : "pmos"}] w $width l $length nf 1 m 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 1]
    load $cell
    select top cell
    set label_at($cell,box) [box values]
    foreach terminal {D G S} {
        findlabel $terminal
        lassign [box values] x1 y1
        set label_at($cell,$terminal) [list $x1 $y1]
    }
    load latch
    set cell_of($key) $cell
    return $cell
}

# check that the drawn fingers agree with the schematic's ng
foreach row $rows {
    foreach slot [lindex $row 1] {incr drawn([lindex $slot 0])}
}
foreach name [array names drawn] {
    if {$drawn($name) != $param($name,ng)} {
        error "$name has $drawn($name) fingers drawn and ng=$param($name,ng) in the schematic"
    }
}
for {set index 1} {$index <= 21} {incr index} {
    if {![info exists drawn(M$index)]} {error "M$index is not placed in a row"}
}

# place the fingers of each row along x, with the row's axis at x = 0
# Each placed finger keeps: cell, left edge, flip, drain gate source, and the
# instance name of a named device's finger, which counts its fingers from the
# left where it has more than one.
set row_index 0
foreach row $rows {
    lassign $row type slots axis_device
    set x 0.0
    set placed {}
    foreach slot $slots {
        lassign $slot name flip
        set nets [lrange $terminals($name) 0 2]
        set width [expr {double($param($name,w)) / $param($name,ng)}]
        set cell [finger_cell $type $width $param($name,l)]
        lassign $label_at($cell,box) llx lly urx ury
        if {$name eq $axis_device} {lappend axis_centers [expr {$x + ($urx - $llx) / 2.0}]}
        set instance ""
        if {$name in $named_devices} {
            set instance $name
            if {$param($name,ng) > 1} {set instance ${name}_[incr finger_count($name)]}
        }
        lappend placed [list $cell $x [expr {$flip eq "flip"}] $nets $instance]
        set x [expr {$x + $urx - $llx + $device_gap($type)}]
    }
    if {![info exists axis_centers]} {error "row $row_index has no finger $axis_device"}
    set axis [expr {[tcl::mathop::+ {*}$axis_centers] / [llength $axis_centers]}]
    unset axis_centers
    set shifted {}
    foreach finger $placed {lappend shifted [lreplace $finger 1 1 [expr {[lindex $finger 1] - $axis}]]}
    set row_fingers($row_index) [list $type $shifted]
    set row_extent($row_index) [list [expr {-$axis}] [expr {$x - $device_gap($type) - $axis}]]
    incr row_index
}

# find the x of every terminal and the group of tracks it goes to
# Groups: the NMOS row's S/D (below it), the gates of both rows (in the
# channel) and the PMOS row's S/D (above it). Supply terminals go to no track.
proc terminal_x {cell left flip terminal} {
    global label_at
    lassign $label_at($cell,box) llx lly urx ury
    lassign $label_at($cell,$terminal) lx ly
    if {$flip} {return [expr {$left + $urx - $lx}]}
    return [expr {$left - $llx + $lx}]
}
set groups {n_sd gate p_sd}
array set supply {n vss p vdda}
foreach group $groups {set group_nets($group) {}}
foreach index {0 1} {
    lassign $row_fingers($index) type fingers
    foreach finger $fingers {
        lassign $finger cell left flip nets
        lassign $nets drain gate source
        set gate_x [terminal_x $cell $left $flip G]
        lappend stub_x(gate,$gate) $gate_x
        lappend gate_stub($type,$gate) $gate_x
        if {$gate ni $group_nets(gate)} {lappend group_nets(gate) $gate}
        foreach terminal {D S} net [list $drain $source] {
            if {$net eq $supply($type)} {
                set group_count($net) 1
                continue
            }
            lappend stub_x(${type}_sd,$net) [terminal_x $cell $left $flip $terminal]
            if {$net ni $group_nets(${type}_sd)} {lappend group_nets(${type}_sd) $net}
        }
    }
}

# give a riser to every net on more than one group
foreach group $groups {
    foreach net $group_nets($group) {incr group_count($net)}
}
set risers {}
foreach {net x} $risers_fixed {
    lappend risers $net
    set riser_x($net) $x
}
foreach net [lsort [array names group_count]] {
    if {$group_count($net) > 1 && $net ni $risers} {lappend risers $net}
}

# put each other riser at the mean x of its terminals, moved aside in steps
# of the riser pitch until it clears the risers already placed
foreach net $risers {
    if {[info exists riser_x($net)]} continue
    set xs {}
    foreach group $groups {
        if {[info exists stub_x($group,$net)]} {set xs [concat $xs $stub_x($group,$net)]}
    }
    set mean [expr {round(([tcl::mathop::+ {*}$xs] / [llength $xs]) * 100) / 100.0}]
    for {set step 0} {1} {incr step} {
        set candidate [expr {$mean + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $riser_pitch}]
        set clear 1
        foreach other [array names riser_x] {
            if {abs($riser_x($other) - $candidate) < $riser_pitch - 1e-6} {set clear 0}
        }
        if {$clear} break
    }
    set riser_x($net) $candidate
}
foreach net $risers {puts [format "riser %s at %.2f" $net $riser_x($net)]}

# find each track's span, from its stubs and its riser
foreach group $groups {
    foreach net $group_nets($group) {
        set xs $stub_x($group,$net)
        if {[info exists riser_x($net)]} {lappend xs $riser_x($net)}
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {max([lindex $xs end] + 0.15, $x1 + $min_track)}]
        set span($group,$net) [list $x1 $x2]
    }
}

# widen the tracks of each pair to mirrored spans
foreach group $groups {
    foreach pair $mirrored_pairs {
        lassign $pair first second
        if {![info exists span($group,$first)] || ![info exists span($group,$second)]} continue
        lassign $span($group,$first) a1 a2
        lassign $span($group,$second) b1 b2
        set x1 [expr {min($a1, -$b2)}]
        set x2 [expr {max($a2, -$b1)}]
        set span($group,$first) [list $x1 $x2]
        set span($group,$second) [list [expr {-$x2}] [expr {-$x1}]]
    }
}

# order the gate tracks so that no gate stub meets another net's stub
# An NMOS stub rises from its row to its track and a PMOS stub falls to its
# own, so where an NMOS gate of one net faces a PMOS gate of another within
# the stub spacing, the NMOS net's track must lie below the PMOS net's.
proc near {first second} {
    foreach a $first {
        foreach b $second {if {abs($a - $b) < 0.4} {return 1}}
    }
    return 0
}
set preferred {outp cross_p cross_n outn inn inp clk clk_b}
set gate_order [lmap net $preferred {expr {$net in $group_nets(gate) ? $net : [continue]}}]
foreach net $group_nets(gate) {if {$net ni $gate_order} {lappend gate_order $net}}
foreach net $gate_order {
    foreach type {n p} {if {![info exists gate_stub($type,$net)]} {set gate_stub($type,$net) {}}}
    set below($net) {}
}
foreach low $gate_order {
    foreach high $gate_order {
        if {$low ne $high && [near $gate_stub(n,$low) $gate_stub(p,$high)]} {lappend below($high) $low}
    }
}
set sorted {}
while {[llength $sorted] < [llength $gate_order]} {
    set ready {}
    foreach net $gate_order {
        if {$net in $sorted} continue
        if {[llength [lmap other $below($net) {expr {$other in $sorted ? [continue] : $other}}]] == 0} {set ready $net; break}
    }
    if {$ready eq ""} {error "gate stubs face each other both ways among [lmap n $gate_order {expr {$n in $sorted ? [continue] : $n}}]"}
    lappend sorted $ready
}
set order_of(gate) $sorted

# pack each group's tracks into levels, level 0 next to the NMOS row in the
# channel and next to its own row outside it
# A unit is one net or a mirrored pair, and a pair whose spans clear each
# other takes one level. Pairs that cross the axis take two, in the opposite
# order in the two S/D groups, so both nets see the same levels. A gate track
# also lies above every gate track that must pass below it.
proc clear_at {group level net} {
    global levels span track_space
    lassign $span($group,$net) x1 x2
    foreach other [lindex $levels($group) $level] {
        lassign $span($group,$other) o1 o2
        if {$x1 < $o2 + $track_space - 1e-6 && $o1 < $x2 + $track_space - 1e-6} {return 0}
    }
    return 1
}
proc put {group level net} {
    global levels level_of
    while {[llength $levels($group)] <= $level} {lappend levels($group) {}}
    lset levels($group) $level [concat [lindex $levels($group) $level] [list $net]]
    set level_of($group,$net) $level
}
set unit_order(n_sd) {clk_b {cross_p cross_n} {outp outn} {nor_p nor_n} {side_p side_n}}
set unit_order(p_sd) {clk_b {cross_n cross_p} {outn outp} {nor_n nor_p} {side_n side_p}}
set unit_order(gate) {}
foreach net $order_of(gate) {
    set unit $net
    foreach pair $mirrored_pairs {
        if {$net in $pair} {set unit [lmap member $pair {expr {$member in $group_nets(gate) ? $member : [continue]}}]}
    }
    if {$unit ni $unit_order(gate)} {lappend unit_order(gate) $unit}
}
foreach group $groups {
    set units {}
    foreach unit $unit_order($group) {
        set unit [lmap net $unit {expr {$net in $group_nets($group) ? $net : [continue]}}]
        if {[llength $unit] > 0} {lappend units $unit}
    }
    foreach net $group_nets($group) {
        if {$net ni [concat {*}$units]} {lappend units $net}
    }
    set levels($group) {}
    foreach unit $units {
        set lowest 0
        if {$group eq "gate"} {
            foreach net $unit {
                foreach other $below($net) {
                    if {[info exists level_of(gate,$other)]} {set lowest [expr {max($lowest, $level_of(gate,$other) + 1)}]}
                }
            }
        }
        lassign $unit first second
        set together [expr {[llength $unit] == 2}]
        if {$together} {
            lassign $span($group,$first) a1 a2
            lassign $span($group,$second) b1 b2
            if {$a1 < $b2 + $track_space && $b1 < $a2 + $track_space} {set together 0}
        }
        if {$together} {
            set level $lowest
            while {![clear_at $group $level $first] || ![clear_at $group $level $second]} {incr level}
            put $group $level $first
            put $group $level $second
        } else {
            foreach net $unit {
                set level $lowest
                while {![clear_at $group $level $net]} {incr level}
                put $group $level $net
            }
        }
    }
    set index 0
    foreach level $levels($group) {
        set listed {}
        foreach net $level {lappend listed [format "%s %.2f..%.2f" $net {*}$span($group,$net)]}
        puts "$group level $index: [join $listed {, }]"
        incr index
    }
}

# set the heights from the bottom: vss tap, NMOS S/D tracks, NMOS row,
# channel, PMOS row, PMOS S/D tracks, vdda tap
proc row_height {index} {
    global row_fingers label_at
    set height 0.0
    foreach finger [lindex $row_fingers($index) 1] {
        lassign $label_at([lindex $finger 0],box) llx lly urx ury
        set height [expr {max($height, $ury - $lly)}]
    }
    return $height
}
set level_count(n_sd) [llength $levels(n_sd)]
set level_count(gate) [llength $levels(gate)]
set level_count(p_sd) [llength $levels(p_sd)]
set x_low [expr {min([lindex $row_extent(0) 0], [lindex $row_extent(1) 0])}]
set x_high [expr {max([lindex $row_extent(0) 1], [lindex $row_extent(1) 1])}]
foreach net $risers {
    set x_low [expr {min($x_low, $riser_x($net) - 0.5)}]
    set x_high [expr {max($x_high, $riser_x($net) + 0.5)}]
}
set tap_n 0.0
set bottom_n [expr {$tap_n + 0.5 + 0.55 + $track_pitch * $level_count(n_sd) + 0.1}]
set top_n [expr {$bottom_n + [row_height 0]}]
set bottom_p [expr {$top_n + 0.7 + $track_pitch * ($level_count(gate) - 1)}]
set top_p [expr {$bottom_p + [row_height 1]}]
set tap_p [expr {$top_p + 0.2 + $track_pitch * $level_count(p_sd) + 0.5}]
proc track_y {group level} {
    global bottom_n top_n bottom_p top_p track_pitch
    switch $group {
        n_sd {return [expr {$bottom_n - 0.55 - $track_pitch * $level}]}
        gate {return [expr {$top_n + 0.35 + $track_pitch * $level}]}
        p_sd {return [expr {$top_p + 0.35 + $track_pitch * $level}]}
    }
}

# keep each riser's extent for drawing at the end
proc extend_riser {net y} {
    global riser_low riser_high
    if {![info exists riser_low($net)] || $y < $riser_low($net)} {set riser_low($net) $y}
    if {![info exists riser_high($net)] || $y > $riser_high($net)} {set riser_high($net) $y}
}

# place the fingers and draw their stubs to the tracks
foreach index {0 1} {
    lassign $row_fingers($index) type fingers
    foreach finger $fingers {
        lassign $finger cell left flip nets instance
        lassign $nets drain gate source
        lassign $label_at($cell,box) llx lly urx ury
        if {$type eq "n"} {set y $bottom_n} else {set y $bottom_p}
        box [format %.3fum $left] [format %.3fum $y] [format %.3fum $left] [format %.3fum $y]
        getcell $cell
        if {$instance ne ""} {identify $instance}
        if {$flip} sideways
        if {$type eq "p"} upsidedown

        # terminal height in the placed finger
        foreach terminal {D G S} {
            lassign $label_at($cell,$terminal) lx ly
            if {$type eq "n"} {set at($terminal) [expr {$y - $lly + $ly}]} else {set at($terminal) [expr {$y + $ury - $ly}]}
        }
        set gate_y [track_y gate $level_of(gate,$gate)]
        set gate_x [terminal_x $cell $left $flip G]
        if {$type eq "n"} {
            rect metal1 [expr {$gate_x - $stub_half}] $at(G) [expr {$gate_x + $stub_half}] [expr {$gate_y + 0.15}]
        } else {
            rect metal1 [expr {$gate_x - $stub_half}] [expr {$gate_y - 0.15}] [expr {$gate_x + $stub_half}] $at(G)
        }
        foreach terminal {D S} net [list $drain $source] {
            if {$net eq $supply($type)} {
                if {$type eq "n"} {set sd_y [expr {$tap_n + 0.25}]} else {set sd_y [expr {$tap_p + 0.25}]}
            } else {
                set sd_y [track_y ${type}_sd $level_of(${type}_sd,$net)]
            }
            set sx [terminal_x $cell $left $flip $terminal]
            if {$type eq "n"} {
                rect metal1 [expr {$sx - $stub_half}] [expr {$sd_y - 0.15}] [expr {$sx + $stub_half}] $at($terminal)
            } else {
                rect metal1 [expr {$sx - $stub_half}] $at($terminal) [expr {$sx + $stub_half}] [expr {$sd_y + 0.15}]
            }
        }
    }
}

# draw the tracks with their vias to the stubs and to the riser
# Stubs of one net closer than the via spacing share one via and are
# joined in Metal1.
foreach group $groups {
    foreach net $group_nets($group) {
        set y [track_y $group $level_of($group,$net)]
        lassign $span($group,$net) x1 x2
        rect metal2 $x1 [expr {$y - $half_track}] $x2 [expr {$y + $half_track}]
        set via_xs {}
        foreach x [lsort -real $stub_x($group,$net)] {
            if {[llength $via_xs] > 0 && $x - [lindex $via_xs end] < 0.42} {
                rect metal1 [expr {[lindex $via_xs end] - $stub_half}] [expr {$y - $stub_half}] [expr {$x + $stub_half}] [expr {$y + $stub_half}]
                continue
            }
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            lappend via_xs $x
        }
        if {[info exists riser_x($net)]} {
            set x $riser_x($net)
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            extend_riser $net $y
        } elseif {$net in $ports} {
            pin $net metal2 $x1 [expr {$y - $half_track}] $x2 [expr {$y + $half_track}]
        }
    }
}

# draw the tap strips, which take the supply stubs and carry the supply ports
proc tap {type net y1 x1 x2} {
    set y2 [expr {$y1 + 0.5}]
    if {$type eq "n"} {set diffusion psd; set contact psc} else {set diffusion nsd; set contact nsc}
    rect $diffusion $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    pin $net metal1 $x1 $y1 $x2 $y2
}
tap n vss $tap_n [expr {$x_low - 0.5}] [expr {$x_high + 0.5}]
tap p vdda $tap_p [expr {$x_low - 0.5}] [expr {$x_high + 0.5}]
rect nwell [expr {$x_low - 0.9}] $bottom_p [expr {$x_high + 0.9}] [expr {$tap_p + 0.9}]

# draw the risers and label the ports on them
foreach net $risers {
    set x $riser_x($net)
    set y1 [expr {$riser_low($net) - 0.15}]
    set y2 [expr {max($riser_high($net) + 0.15, $y1 + $min_track)}]
    rect metal3 [expr {$x - $half_track}] $y1 [expr {$x + $half_track}] $y2
    if {$net in $ports} {pin $net metal3 [expr {$x - $half_track}] $y1 [expr {$x + $half_track}] $y2}
}
foreach net $ports {
    if {![info exists group_count($net)]} {error "port $net has no terminal in the rows"}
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
    error "$errors DRC errors in Magic's full rules"
}

# write the layout
select top cell
lassign [box values] llx lly urx ury
gds write $output
set summary {}
foreach net $risers {lappend summary "$net [format %.1f [expr {$riser_high($net) - $riser_low($net)}]]"}
puts [format "latch: input pair ng %d, %.2f x %.2f um, risers: %s" $param(M4,ng) [expr {$urx - $llx}] [expr {$ury - $lly}] [join $summary ", "]]
quit -noprompt
