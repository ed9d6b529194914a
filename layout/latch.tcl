# StrongARM latch leaf

# The latch is drawn as two abutting rows, the NMOS row at the bottom and the
# PMOS row over it drawn upside down, so the gates of both rows face the
# channel between them. Every finger is its own instance of the kit's
# generator. The S/D terminals go to Metal2 tracks on the outer side of their
# row and the gates to Metal2 tracks in the channel. Tracks are packed side by
# side where their spans do not meet, and a net on more than one group of
# tracks is joined by a Metal3 riser placed near its own fingers. Sizes
# come from the schematic's netlist, so a size change is made there alone.

set netlist $env(LEAF_NETLIST)
set output $env(LEAF_GDS)

set track_pitch 0.6
set track_space 0.3
set riser_pitch 0.8
set device_gap(n) 0.3
set device_gap(p) 0.0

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

# lay out the input pair as ABBA groups between two dummies, one finger a slot
# The first finger of each group is flipped, so the drains of a group face
# each other and the sources face the dummies or the next group.
proc centroid {first second fingers} {
    set slots [list dummy:$first]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        if {$finger % 2 == 0} {lappend slots [list $first flip] $second} else {lappend slots [list $second flip] $first}
    }
    lappend slots dummy:$first
    return $slots
}

# lay out a cross pair mirrored, sources facing
# The sources sit between the two drains to keep the cross nets apart. The
# pair needs no dummies, because its neighbours on both sides are mirror
# images of each other.
proc mirrored {first second} {
    return [list $first [list $second flip]]
}

# rows from the bottom: type, slots and the cross pair whose gap is the axis
# The p side (cross_p, side_p, outp) is left of the axis and the n side is its
# mirror image, so the left fingers are flipped and the right ones are not,
# except in the cross pairs.
set rows [list \
    [list n [concat {{M17 flip}} {{M16 flip}} {{M10 flip}} {{M12 flip}} [mirrored M8 M9] M13 M11 M20 M21 M2] {M8 M9}] \
    [list p [concat [centroid M4 M5 $param(M4,ng)] {{M15 flip}} {{M14 flip}} [mirrored M6 M7] M18 M19 M3 M1] {M6 M7}]]
set risers_fixed [list cross_p -0.6 cross_n 0.6 outp -1.8 outn 1.8]

# pairs whose tracks are drawn as mirror images about the axis, and the input
# pair, whose gate tracks are drawn equally long over the centroid
set mirrored_pairs {{cross_p cross_n} {outp outn} {nor_p nor_n}}
set equal_pairs {{inp inn}}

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
    foreach slot [lindex $row 1] {
        if {![string match dummy:* $slot]} {incr drawn([lindex $slot 0])}
    }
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
# Each placed finger keeps: cell, left edge, flip, drain gate source, dummy.
set row_index 0
foreach row $rows {
    lassign $row type slots axis_pair
    set x 0.0
    set placed {}
    foreach slot $slots {
        lassign $slot slot flip
        if {[string match dummy:* $slot]} {
            set name [string range $slot 6 end]
            set bulk [lindex $terminals($name) 3]
            set nets [list $bulk $bulk $bulk]
            set dummy 1
        } else {
            set name $slot
            set nets [lrange $terminals($name) 0 2]
            set dummy 0
        }
        set width [expr {double($param($name,w)) / $param($name,ng)}]
        set cell [finger_cell $type $width $param($name,l)]
        lassign $label_at($cell,box) llx lly urx ury
        if {!$dummy && $name eq [lindex $axis_pair 0]} {set axis [expr {$x + $urx - $llx + $device_gap($type) / 2.0}]}
        lappend placed [list $cell $x [expr {$flip eq "flip"}] $nets $dummy]
        set x [expr {$x + $urx - $llx + $device_gap($type)}]
    }
    if {![info exists axis]} {error "row $row_index has no finger [lindex $axis_pair 0]"}
    set shifted {}
    foreach finger $placed {lappend shifted [lreplace $finger 1 1 [expr {[lindex $finger 1] - $axis}]]}
    set row_fingers($row_index) [list $type $shifted]
    set row_extent($row_index) [list [expr {-$axis}] [expr {$x - $device_gap($type) - $axis}]]
    unset axis
    incr row_index
}

# find the x of every terminal and the group of tracks it goes to
# Groups: the NMOS row's S/D (below it) and gates (above it), the PMOS row's
# gates (below it) and S/D (above it).
proc terminal_x {cell left flip terminal} {
    global label_at
    lassign $label_at($cell,box) llx lly urx ury
    lassign $label_at($cell,$terminal) lx ly
    if {$flip} {return [expr {$left + $urx - $lx}]}
    return [expr {$left - $llx + $lx}]
}
set groups {n_sd n_gate p_gate p_sd}
foreach group $groups {set group_nets($group) {}}
foreach index {0 1} {
    lassign $row_fingers($index) type fingers
    foreach finger $fingers {
        lassign $finger cell left flip nets dummy
        lassign $nets drain gate source
        set gate_x [terminal_x $cell $left $flip G]
        lappend stub_x(${type}_gate,$gate) $gate_x
        if {$gate ni $group_nets(${type}_gate)} {lappend group_nets(${type}_gate) $gate}
        if {$dummy} continue
        foreach terminal {D S} net [list $drain $source] {
            lappend stub_x(${type}_sd,$net) [terminal_x $cell $left $flip $terminal]
            if {$net ni $group_nets(${type}_sd)} {lappend group_nets(${type}_sd) $net}
        }
    }
}

# give a riser to every net on more than one group and to the tapped supplies
foreach group $groups {
    foreach net $group_nets($group) {incr group_count($net)}
}
set risers {}
foreach {net x} $risers_fixed {
    lappend risers $net
    set riser_x($net) $x
}
foreach net [lsort [array names group_count]] {
    if {($group_count($net) > 1 || $net in {vss vdda}) && $net ni $risers} {lappend risers $net}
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
        set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.6)}]
        set span($group,$net) [list $x1 $x2]
    }
}

# widen the tracks of each pair to the same span, mirrored or side by side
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
    foreach pair $equal_pairs {
        lassign $pair first second
        if {![info exists span($group,$first)] || ![info exists span($group,$second)]} continue
        lassign $span($group,$first) a1 a2
        lassign $span($group,$second) b1 b2
        set span($group,$first) [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
        set span($group,$second) $span($group,$first)
    }
}

# pack each group's tracks into levels, level 0 next to the row
# The pairs go first, and the cross nets swap places between the NMOS and
# PMOS gates, so each cross net has one track next to a row. A track shares
# a level with others whose spans clear it by the track spacing.
foreach group $groups {
    if {$group eq "p_gate"} {set order {cross_n cross_p}} else {set order {cross_p cross_n}}
    set order [concat $order outp outn nor_p nor_n inp inn]
    set order [lmap net $order {expr {$net in $group_nets($group) ? $net : [continue]}}]
    foreach net $group_nets($group) {if {$net ni $order} {lappend order $net}}
    set levels($group) {}
    foreach net $order {
        lassign $span($group,$net) x1 x2
        set level 0
        while {1} {
            set clear 1
            foreach other [lindex $levels($group) $level] {
                lassign $span($group,$other) o1 o2
                if {$x1 < $o2 + $track_space - 1e-6 && $o1 < $x2 + $track_space - 1e-6} {set clear 0}
            }
            if {$clear} break
            incr level
        }
        while {[llength $levels($group)] <= $level} {lappend levels($group) {}}
        lset levels($group) $level [concat [lindex $levels($group) $level] [list $net]]
        set level_of($group,$net) $level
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
set level_count(n_gate) [llength $levels(n_gate)]
set level_count(p_gate) [llength $levels(p_gate)]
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
set bottom_p [expr {$top_n + 1.3 + $track_pitch * ($level_count(n_gate) + $level_count(p_gate) - 2)}]
set top_p [expr {$bottom_p + [row_height 1]}]
set tap_p [expr {$top_p + 0.2 + $track_pitch * $level_count(p_sd) + 0.5}]
proc track_y {group level} {
    global bottom_n top_n bottom_p top_p track_pitch
    switch $group {
        n_sd {return [expr {$bottom_n - 0.55 - $track_pitch * $level}]}
        n_gate {return [expr {$top_n + 0.35 + $track_pitch * $level}]}
        p_gate {return [expr {$bottom_p - 0.35 - $track_pitch * $level}]}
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
        lassign $finger cell left flip nets dummy
        lassign $nets drain gate source
        lassign $label_at($cell,box) llx lly urx ury
        if {$type eq "n"} {set y $bottom_n} else {set y $bottom_p}
        box [format %.3fum $left] [format %.3fum $y] [format %.3fum $left] [format %.3fum $y]
        getcell $cell
        if {$flip} sideways
        if {$type eq "p"} upsidedown

        # terminal height in the placed finger
        foreach terminal {D G S} {
            lassign $label_at($cell,$terminal) lx ly
            if {$type eq "n"} {set at($terminal) [expr {$y - $lly + $ly}]} else {set at($terminal) [expr {$y + $ury - $ly}]}
        }
        set gate_y [track_y ${type}_gate $level_of(${type}_gate,$gate)]
        set gate_x [terminal_x $cell $left $flip G]
        if {$dummy} {
            set drain_x [terminal_x $cell $left $flip D]
            set source_x [terminal_x $cell $left $flip S]
            set x1 [expr {min($drain_x, $source_x) - 0.13}]
            set x2 [expr {max($drain_x, $source_x) + 0.13}]
            if {$type eq "n"} {rect metal1 $x1 $at(D) $x2 [expr {$gate_y + 0.15}]} else {rect metal1 $x1 [expr {$gate_y - 0.15}] $x2 $at(D)}
        } else {
            if {$type eq "n"} {
                rect metal1 [expr {$gate_x - 0.13}] $at(G) [expr {$gate_x + 0.13}] [expr {$gate_y + 0.15}]
            } else {
                rect metal1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.15}] [expr {$gate_x + 0.13}] $at(G)
            }
            foreach terminal {D S} net [list $drain $source] {
                set sd_y [track_y ${type}_sd $level_of(${type}_sd,$net)]
                set sx [terminal_x $cell $left $flip $terminal]
                if {$type eq "n"} {
                    rect metal1 [expr {$sx - 0.13}] [expr {$sd_y - 0.15}] [expr {$sx + 0.13}] $at($terminal)
                } else {
                    rect metal1 [expr {$sx - 0.13}] $at($terminal) [expr {$sx + 0.13}] [expr {$sd_y + 0.15}]
                }
            }
        }
    }
}

# draw the tracks with their vias to the stubs and to the riser
foreach group $groups {
    foreach net $group_nets($group) {
        set y [track_y $group $level_of($group,$net)]
        lassign $span($group,$net) x1 x2
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        foreach x $stub_x($group,$net) {rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
        if {[info exists riser_x($net)]} {
            set x $riser_x($net)
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            extend_riser $net $y
        } elseif {$net in $ports} {
            pin $net metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        }
    }
}

# draw the tap strips, each stepped up to its supply's riser
proc tap {type net y1 x1 x2} {
    global riser_x
    set y2 [expr {$y1 + 0.5}]
    if {$type eq "n"} {set diffusion psd; set contact psc} else {set diffusion nsd; set contact nsc}
    rect $diffusion $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    set x $riser_x($net)
    set yc [expr {$y1 + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
    rect metal2 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.45}] [expr {$yc + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
    extend_riser $net $yc
}
tap n vss $tap_n [expr {$x_low - 0.5}] [expr {$x_high + 0.5}]
tap p vdda $tap_p [expr {$x_low - 0.5}] [expr {$x_high + 0.5}]
rect nwell [expr {$x_low - 0.9}] $bottom_p [expr {$x_high + 0.9}] [expr {$tap_p + 0.9}]

# draw the risers and label the ports on them
foreach net $risers {
    set x $riser_x($net)
    set y1 [expr {$riser_low($net) - 0.15}]
    set y2 [expr {max($riser_high($net) + 0.15, $y1 + 0.6)}]
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    if {$net in $ports} {pin $net metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}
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
