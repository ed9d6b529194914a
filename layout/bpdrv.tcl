# Bottom-plate driver

# The PMOS sits over the NMOS with their gates in one poly column. The output
# strap runs on the left and the input leaves to the right between the
# devices. The well tie on vref runs along the top and the substrate tie on
# vss along the bottom, as rails that carry the labels.

set netlist $env(LEAF_NETLIST)
set output $env(LEAF_GDS)

set rail_height 0.4
set tap_inset 0.1
set well_margin 0.35
set well_gap 0.17
set tap_gap 0.6
set strap_width 0.2
set strap_overlap 0.025
set contact_half 0.13
set wire_half 0.08
set edge_margin 0.2
set metal_space 0.18
set contact_inset 0.07

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# read the device sizes from the schematic's netlist
set channel [open $netlist]
set text [read $channel]
close $channel
foreach device {MP MN} {
    if {![regexp -line -nocase "^X$device\\s.*\\sw=(\\S+)u\\s+l=(\\S+)u\\s+ng=(\\S+)" $text -> width($device) length($device) fingers]} {
        error "no sizes for $device in $netlist"
    }
    if {$fingers != 1} {
        error "$device has ng=$fingers in $netlist, but one finger is drawn"
    }
}

drc off
snap internal
box values 0 0 0 0
cellname rename (UNNAMED) bpdrv
load bpdrv
snap user
grid 0.005um

# generate both devices in Metal1 alone, gate contacts above the NMOS only
set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w $width(MN) l $length(MN) nf 1 m 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 1]
set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w $width(MP) l $length(MP) nf 1 m 1 \
    topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 1]

# find the input's height and the PMOS's offset from the devices' own frames
load $nmos
select top cell
set nmos_top [lindex [box values] 3]
findlabel G
set gate_y [lindex [box values] 1]
findlabel S
set nmos_contact_top [expr {[lindex [box values] 1] + $width(MN) / 2 - $contact_inset}]
set input_y [expr {max($gate_y, $nmos_contact_top + $metal_space + $wire_half)}]
load $pmos
select top cell
set pmos_bottom [lindex [box values] 1]
findlabel D
set pmos_contact_bottom [expr {[lindex [box values] 1] - $width(MP) / 2 + $contact_inset}]
set pmos_offset [expr {max($nmos_top + $well_gap - $pmos_bottom, $input_y + $wire_half + $metal_space - $pmos_contact_bottom)}]

# place the NMOS at the origin and the PMOS above it
load bpdrv
box 0 0 0 0
getcell $nmos child 0 0
identify nmos
box 0 [format %.3fum $pmos_offset] 0 [format %.3fum $pmos_offset]
getcell $pmos child 0 0
identify pmos

# read the device extents and terminals that the wiring meets, in um
select cell nmos
lassign [box values] nmos_left nmos_bottom nmos_right nmos_top
select cell pmos
lassign [box values] pmos_left pmos_bottom pmos_right pmos_top
select clear
foreach terminal {nmos/D nmos/S pmos/D pmos/S} {
    findlabel $terminal
    lassign [box values] terminal_x($terminal) terminal_y($terminal)
}

# size the cell to the wider device and the strap
set strap_right [expr {min($terminal_x(nmos/D), $terminal_x(pmos/D)) - $contact_half + $strap_overlap}]
set strap_left [expr {$strap_right - $strap_width}]
set half_width [expr {max(max($nmos_right, $pmos_right), -$strap_left) + $edge_margin}]

# join the gates through the poly column, stopping inside the PMOS's own poly below its diffusion
set pmos_diffusion_bottom [expr {$terminal_y(pmos/D) - $width(MP) / 2}]
set poly_half [expr {min($length(MN), $length(MP)) / 2}]
rect poly -$poly_half $nmos_top $poly_half [expr {$pmos_diffusion_bottom - 0.05}]

# run the output strap on the left from drain to drain
set strap_bottom [expr {$terminal_y(nmos/D) - $wire_half}]
set strap_top [expr {$terminal_y(pmos/D) + $wire_half}]
foreach {device name} {nmos MN pmos MP} {
    set reach [expr {max($wire_half, $width($name) / 2 - $contact_inset)}]
    rect metal1 $strap_left [expr {$terminal_y($device/D) - $reach}] $terminal_x($device/D) [expr {$terminal_y($device/D) + $reach}]
}
rect metal1 $strap_left $strap_bottom $strap_right $strap_top

# take the input to the right edge from the gate contact, above the NMOS's contacts
rect metal1 -$wire_half $gate_y $wire_half $input_y
rect metal1 -$wire_half [expr {$input_y - $wire_half}] $half_width [expr {$input_y + $wire_half}]

# tie the substrate to vss along the bottom
set vss_top [expr {$nmos_bottom - $tap_gap}]
set vss_bottom [expr {$vss_top - $rail_height}]
rect psd [expr {-$half_width}] $vss_bottom $half_width $vss_top
rect metal1 [expr {-$half_width}] $vss_bottom $half_width $vss_top
rect psc [expr {-$half_width + $tap_inset}] [expr {$vss_bottom + $tap_inset}] [expr {$half_width - $tap_inset}] [expr {$vss_top - $tap_inset}]
set source_x $terminal_x(nmos/S)
rect metal1 [expr {$source_x - $contact_half}] $vss_top [expr {$source_x + $contact_half}] $terminal_y(nmos/S)

# tie the well to vref along the top
set vref_bottom [expr {$pmos_top + $tap_gap}]
set vref_top [expr {$vref_bottom + $rail_height}]
set tap_half [expr {$half_width - $well_margin}]
rect nwell [expr {-$half_width}] $pmos_bottom $half_width [expr {$vref_top + $well_margin}]
rect nsd [expr {-$tap_half}] $vref_bottom $tap_half $vref_top
rect metal1 [expr {-$half_width}] $vref_bottom $half_width $vref_top
rect nsc [expr {-$tap_half + $tap_inset}] [expr {$vref_bottom + $tap_inset}] [expr {$tap_half - $tap_inset}] [expr {$vref_top - $tap_inset}]
set source_x $terminal_x(pmos/S)
rect metal1 [expr {$source_x - $contact_half}] $terminal_y(pmos/S) [expr {$source_x + $contact_half}] $vref_bottom

# label the ports on Metal1
pin in metal1 [expr {$half_width - 0.3}] [expr {$input_y - $wire_half}] $half_width [expr {$input_y + $wire_half}]
pin out metal1 $strap_left $strap_bottom $strap_right $strap_top
pin vref metal1 [expr {-$half_width}] $vref_bottom $half_width $vref_top
pin vss metal1 [expr {-$half_width}] $vss_bottom $half_width $vss_top

# check the full rules and stop on any error
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
if {$errors != 0} {
    foreach {rule boxes} [drc listall why] {puts "drc: $rule ([llength $boxes])"}
    error "bpdrv: $errors DRC errors"
}

# write the layout
select top cell
lassign [box values] left bottom right top
puts [format "bpdrv: MP w %s l %s, MN w %s l %s, %.2f x %.2f um" $width(MP) $length(MP) $width(MN) $length(MN) \
    [expr {$right - $left}] [expr {$top - $bottom}]]
gds write $output
quit -noprompt
