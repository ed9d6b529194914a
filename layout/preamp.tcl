# Preamplifier leaf

# Every finger is its own instance of the kit's generator, placed in rows
# with the S/D terminals taken down to Metal2 tracks below the row and the
# gates up to Metal2 tracks above it. A net that leaves its track runs on a
# Metal3 spine at the left, where the ports are labelled. Sizes come from the
# schematic's netlist, so a size change is made in the schematic alone.

set netlist $env(LEAF_NETLIST)
set output $env(LEAF_GDS)

set track_pitch 0.6
set spine_pitch 0.7
set device_gap 0.4
set row_gap 1.0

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
    } elseif {[regexp -nocase {^X(C\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> name top bottom params]} {
        set plates($name) [list $top $bottom]
        foreach {key value} [string map {= " "} $params] {set param($name,$key) [string trimright $value u]}
    }
}
close $channel
foreach name {M1 M2 M3 M4 M5 C1 C2} {
    if {![info exists terminals($name)] && ![info exists plates($name)]} {error "$name is not in $netlist"}
}

# lay out the pair as ABBA groups between two dummies, one finger a slot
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

# rows from the bottom: type, slots, then the S/D and gate track orders
# The orders put the shared net between the two sides, so both outputs and
# both inputs see the same neighbours.
set rows [list \
    [list n [list M3]] \
    [list n [centroid M1 M2 $param(M1,ng)] {outn source outp} {inp vss inn}] \
    [list p [list M4 {M5 flip}] {outn vdda outp} {clk}]]
set spine_first {outn outp {}}

drc off
snap internal
box values 0 0 0 0
cellname rename (UNNAMED) preamp
load preamp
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
    load preamp
    set cell_of($key) $cell
    return $cell
}

# name the pair's fingers and dummies, counted from the left, for the layout plot
proc instance_name {slot} {
    global param finger_count
    if {[string match dummy:* $slot]} {
        set name [string range $slot 6 end]
        if {$name ni {M1 M2}} {return ""}
        return dummy_[incr finger_count(dummy)]
    }
    if {$slot ni {M1 M2}} {return ""}
    if {$param($slot,ng) == 1} {return $slot}
    return ${slot}_[incr finger_count($slot)]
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

# list every net's connections per row: kind (sd or gate), x, y of the label
set y 0.0
set right 0.0
set row_index 0
foreach row $rows {
    lassign $row type slots source_order gate_order

    # find the nets of the row's fingers
    set fingers {}
    foreach slot $slots {
        lassign $slot slot flip
        if {[string match dummy:* $slot]} {
            set name [string range $slot 6 end]
            set bulk [lindex $terminals($name) 3]
            set nets [list $bulk $bulk $bulk]
        } else {
            set name $slot
            set nets [lrange $terminals($name) 0 2]
        }
        set width [expr {double($param($name,w)) / $param($name,ng)}]
        set instance [instance_name $slot]
        lappend fingers [list [finger_cell $type $width $param($name,l)] $nets [string match dummy:* $slot] [expr {$flip eq "flip"}] $instance]
    }

    # dummies take their S/D up to the gate track, so they need no S/D track
    set source_nets {}
    set gate_nets {}
    foreach finger $fingers {
        lassign $finger cell nets dummy
        lassign $nets drain gate source
        if {!$dummy} {
            foreach net [list $drain $source] {if {$net ni $source_nets} {lappend source_nets $net}}
        }
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
    }
    foreach {order nets} [list $source_order $source_nets $gate_order $gate_nets] {
        if {$order ne "" && [lsort $order] ne [lsort $nets]} {error "track order $order does not list the nets $nets"}
    }
    if {$source_order ne ""} {set source_nets $source_order}
    if {$gate_order ne ""} {set gate_nets $gate_order}
    set rows_data($row_index) [list $type $fingers $source_nets $gate_nets]
    incr row_index
}
set row_count $row_index

# give a spine to every port and to every net on more than one track
foreach index [lsort -integer [array names rows_data]] {
    lassign $rows_data($index) type fingers source_nets gate_nets
    foreach net [concat $source_nets $gate_nets] {incr track_count($net)}
}
set spines $spine_first
foreach net $ports {if {$net ni $spines} {lappend spines $net}}
foreach net [lsort [array names track_count]] {
    if {$track_count($net) > 1 && $net ni $spines} {lappend spines $net}
}
foreach name [array names plates] {
    foreach net $plates($name) {if {$net ni $spines} {lappend spines $net}}
}
set spine_index 0
foreach net $spines {
    if {$net ne ""} {set spine_x($net) [expr {0.15 + $spine_pitch * $spine_index}]}
    incr spine_index
}
set row_left [expr {$spine_pitch * [llength $spines] + 0.8}]

# draw a tap strip on a net from the spines to the right edge, stepped up to its spine
proc tap {type net y1 x2} {
    global spine_x
    set y2 [expr {$y1 + 0.5}]
    if {$type eq "n"} {set diffusion psd; set contact psc} else {set diffusion nsd; set contact nsc}
    rect $diffusion -0.5 $y1 $x2 $y2
    rect metal1 -0.5 $y1 $x2 $y2
    rect $contact -0.4 [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    set x $spine_x($net)
    set yc [expr {$y1 + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
    rect metal2 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.45}] [expr {$yc + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
    extend_spine $net $yc
}

# keep each spine's extent for drawing at the end
proc extend_spine {net y} {
    global spine_low spine_high
    if {![info exists spine_low($net)] || $y < $spine_low($net)} {set spine_low($net) $y}
    if {![info exists spine_high($net)] || $y > $spine_high($net)} {set spine_high($net) $y}
}

# draw a track with its vias to stubs at the given x, and to its spine if it has one
proc track {net y stubs} {
    global spine_x
    set xs $stubs
    if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.6)}]
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    foreach x $stubs {rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
    if {[info exists spine_x($net)]} {
        set x $spine_x($net)
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        extend_spine $net $y
    }
}

# place the rows from the bottom, each with its tap, tracks and stubs
set taps {}
set wells {}
for {set index 0} {$index < $row_count} {incr index} {
    lassign $rows_data($index) type fingers source_nets gate_nets

    # tap below an NMOS row
    if {$type eq "n"} {
        lappend taps [list n vss $y]
        set y [expr {$y + 0.5 + 0.7 - 0.15}]
    }
    set row_bottom $y

    # S/D tracks
    set index_net 0
    foreach net $source_nets {
        set source_y($net) [expr {$y + 0.15 + $track_pitch * $index_net}]
        incr index_net
    }
    set y [expr {$y + $track_pitch * [llength $source_nets] + 0.1}]

    # fingers side by side, aligned at the bottom
    set x $row_left
    set top $y
    set source_stubs {}
    set gate_stubs {}
    set dummy_blocks {}
    foreach finger $fingers {
        lassign $finger cell nets dummy flip instance
        lassign $nets drain gate source
        lassign $label_at($cell,box) llx lly urx ury
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $cell
        if {$instance ne ""} {identify $instance}
        if {$flip} {
            sideways
            set origin_x [expr {$x + $urx}]
            set sign -1
        } else {
            set origin_x [expr {$x - $llx}]
            set sign 1
        }
        set origin_y [expr {$y - $lly}]
        set top [expr {max($top, $y + $ury - $lly)}]
        set x [expr {$x + $urx - $llx + $device_gap}]
        lassign $label_at($cell,G) lx ly
        lappend gate_stubs [list $gate [expr {$origin_x + $sign * $lx}] [expr {$origin_y + $ly}]]
        if {$dummy} {
            lassign $label_at($cell,D) drain_x drain_y
            lassign $label_at($cell,S) source_x
            lappend dummy_blocks [list $gate [expr {$origin_x + min($drain_x, $source_x) - 0.13}] \
                [expr {$origin_y + $drain_y}] [expr {$origin_x + max($drain_x, $source_x) + 0.13}]]
            continue
        }
        foreach terminal {D S} net [list $drain $source] {
            lassign $label_at($cell,$terminal) lx ly
            lappend source_stubs [list $net [expr {$origin_x + $sign * $lx}] [expr {$origin_y + $ly}]]
        }
    }
    set right [expr {max($right, $x)}]

    # gate tracks
    set index_net 0
    foreach net $gate_nets {
        set gate_y($net) [expr {$top + 0.35 + $track_pitch * $index_net}]
        incr index_net
    }
    set y [expr {$top + 0.2 + $track_pitch * [llength $gate_nets]}]

    # stubs from the labels to their tracks
    foreach net $source_nets {set stubs($net) {}}
    foreach stub $source_stubs {
        lassign $stub net sx sy
        rect metal1 [expr {$sx - 0.13}] [expr {$source_y($net) - 0.15}] [expr {$sx + 0.13}] $sy
        lappend stubs($net) $sx
    }
    foreach net $source_nets {track $net $source_y($net) $stubs($net)}
    foreach net $gate_nets {set stubs($net) {}}
    foreach stub $gate_stubs {
        lassign $stub net sx sy
        rect metal1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] [expr {$gate_y($net) + 0.15}]
        lappend stubs($net) $sx
    }
    foreach block $dummy_blocks {
        lassign $block net x1 y1 x2
        rect metal1 $x1 $y1 $x2 [expr {$gate_y($net) + 0.15}]
    }
    foreach net $gate_nets {track $net $gate_y($net) $stubs($net)}

    # tap and well over a PMOS row
    if {$type eq "p"} {
        set y [expr {$y + 0.5}]
        lappend taps [list p vdda $y]
        lappend wells [list [expr {$row_bottom - 0.6}] [expr {$y + 0.9}]]
        set y [expr {$y + 0.5}]
    }
    set y [expr {$y + $row_gap}]
}
set right [expr {$right + 0.6}]
foreach entry $taps {
    lassign $entry type net tap_y
    tap $type $net $tap_y $right
}
foreach well $wells {
    lassign $well y1 y2
    rect nwell -0.9 $y1 [expr {$right + 0.4}] $y2
}

# caps left of the spines, top plate on TopMetal1 and bottom plate on Metal5
set cap_y 0.0
foreach name {C1 C2} {
    lassign $plates($name) top bottom
    set side [expr {$param($name,w) / 2.0}]
    set cx [expr {-3.0 - $side}]
    set cy [expr {$cap_y + $side + 0.6}]
    rect metal5 [expr {$cx - $side - 0.6}] [expr {$cy - $side - 0.6}] [expr {$cx + $side + 0.6}] [expr {$cy + $side + 0.6}]
    rect mimcc [expr {$cx - $side}] [expr {$cy - $side}] [expr {$cx + $side}] [expr {$cy + $side}]
    rect metal6 [expr {$cx - $side}] [expr {$cy - $side}] [expr {$cx + $side}] [expr {$cy + $side}]

    # bottom plate on a Metal5 tab to its spine
    set tab_y [expr {$cy - 1.5}]
    set x $spine_x($bottom)
    rect metal5 $cx [expr {$tab_y - 0.31}] [expr {$x + 0.15}] [expr {$tab_y + 0.31}]
    rect via4 [expr {$x - 0.1}] [expr {$tab_y - 0.1}] [expr {$x + 0.1}] [expr {$tab_y + 0.1}]
    rect metal4 [expr {$x - 0.15}] [expr {$tab_y - 0.65}] [expr {$x + 0.15}] [expr {$tab_y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$tab_y - 0.6}] [expr {$x + 0.1}] [expr {$tab_y - 0.4}]
    extend_spine $bottom [expr {$tab_y - 0.5}]

    # top plate through TopVia1 right of the plate, then Metal4 to its spine
    set link_y [expr {$cy + 1.5}]
    set via_x [expr {$cx + $side + 1.6}]
    rect metal6 $cx [expr {$link_y - 0.82}] [expr {$via_x + 0.7}] [expr {$link_y + 0.82}]
    rect via5 [expr {$via_x - 0.31}] [expr {$link_y - 0.31}] [expr {$via_x + 0.31}] [expr {$link_y + 0.31}]
    rect metal5 [expr {$via_x - 0.31}] [expr {$link_y - 0.31}] [expr {$via_x + 1.3}] [expr {$link_y + 0.31}]
    rect via4 [expr {$via_x + 0.9}] [expr {$link_y - 0.1}] [expr {$via_x + 1.1}] [expr {$link_y + 0.1}]
    set x $spine_x($top)
    rect metal4 [expr {$via_x + 0.85}] [expr {$link_y - 0.15}] [expr {$x + 0.15}] [expr {$link_y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$link_y - 0.1}] [expr {$x + 0.1}] [expr {$link_y + 0.1}]
    extend_spine $top $link_y

    set cap_y [expr {$cy + $side + 0.6 + 1.2}]
}

# draw the spines and label the ports on them
foreach net $spines {
    if {$net eq ""} continue
    set x $spine_x($net)
    set y1 [expr {$spine_low($net) - 0.15}]
    set y2 [expr {max($spine_high($net) + 0.15, $y1 + 0.6)}]
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    if {$net in $ports} {pin $net metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}
}

# check the full rules before writing
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
if {$errors > 0} {
    puts "preamp DRC errors:"
    foreach {rule boxes} [drc listall why] {puts "  $rule: [llength $boxes]"}
    error "$errors DRC errors in Magic's full rules"
}

# write the layout
select top cell
lassign [box values] llx lly urx ury
gds write $output
puts [format "preamp: pair ng %d, %.2f x %.2f um" $param(M1,ng) [expr {$urx - $llx}] [expr {$ury - $lly}]]
quit -noprompt
