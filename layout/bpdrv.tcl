# Bottom-plate driver

# The PMOS sits over the NMOS with their gates in one poly column. The output
# strap runs on the left and the input leaves to the right between the
# devices. The well tie on vref runs along the top and the substrate tie on
# vss along the bottom, as rails that carry the labels.

set netlist $env(LEAF_NETLIST)
set output $env(LEAF_GDS)

set half_width 0.9
set rail_height 0.4
set tap_inset 0.1
set well_margin 0.35
set pmos_offset 1.3
set tap_gap 0.6
set strap_left -0.56
set strap_right -0.36
set source_left 0.125
set source_right 0.385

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
load bpdrv

# place the NMOS at the origin and the PMOS above it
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
findlabel nmos/D
set nmos_drain_y [lindex [box values] 1]
findlabel pmos/D
set pmos_drain_y [lindex [box values] 1]
findlabel nmos/G
set gate_y [lindex [box values] 1]

# join the gates through the poly column, stopping inside the PMOS's own poly below its diffusion
set pmos_diffusion_bottom [expr {$pmos_drain_y - $width(MP) / 2}]
rect poly [expr {-$length(MN) / 2}] $nmos_top [expr {$length(MN) / 2}] [expr {$pmos_diffusion_bottom - 0.05}]

# run the output strap on the left from drain to drain
set strap_bottom [expr {$nmos_drain_y - 0.08}]
set strap_top [expr {$pmos_drain_y + 0.08}]
rect metal1 $strap_left $strap_bottom -0.25 [expr {$nmos_drain_y + 0.08}]
rect metal1 $strap_left [expr {$pmos_drain_y - 0.08}] -0.25 $strap_top
rect metal1 $strap_left $strap_bottom $strap_right $strap_top

# take the input to the right edge from the gate contact
rect metal1 0 [expr {$gate_y - 0.08}] $half_width [expr {$gate_y + 0.08}]

# tie the substrate to vss along the bottom
set vss_top [expr {$nmos_bottom - $tap_gap}]
set vss_bottom [expr {$vss_top - $rail_height}]
rect psd [expr {-$half_width}] $vss_bottom $half_width $vss_top
rect metal1 [expr {-$half_width}] $vss_bottom $half_width $vss_top
rect psc [expr {-$half_width + $tap_inset}] [expr {$vss_bottom + $tap_inset}] [expr {$half_width - $tap_inset}] [expr {$vss_top - $tap_inset}]
rect metal1 $source_left $vss_top $source_right [expr {$nmos_drain_y + 0.08}]

# tie the well to vref along the top
set vref_bottom [expr {$pmos_top + $tap_gap}]
set vref_top [expr {$vref_bottom + $rail_height}]
set tap_half [expr {$half_width - $well_margin}]
rect nwell [expr {-$half_width}] $pmos_bottom $half_width [expr {$vref_top + $well_margin}]
rect nsd [expr {-$tap_half}] $vref_bottom $tap_half $vref_top
rect metal1 [expr {-$half_width}] $vref_bottom $half_width $vref_top
rect nsc [expr {-$tap_half + $tap_inset}] [expr {$vref_bottom + $tap_inset}] [expr {$tap_half - $tap_inset}] [expr {$vref_top - $tap_inset}]
rect metal1 $source_left [expr {$pmos_drain_y - 0.08}] $source_right $vref_bottom

# label the ports on Metal1
pin in metal1 [expr {$half_width - 0.3}] [expr {$gate_y - 0.08}] $half_width [expr {$gate_y + 0.08}]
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
