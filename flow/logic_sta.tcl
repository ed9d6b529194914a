# sar_logic timing, loads and power at one Liberty corner

# read the design
read_liberty $env(STA_LIBERTY)
read_verilog $env(STA_NETLIST)
link_design sar_logic
set_cmd_units -time ns -capacitance fF

# report the cells on cmp in the synthesised netlist
if {$env(STA_MODE) eq "synthesised"} {
    report_net -digits 4 cmp
    report_lib_cell sg13g2_buf_1
    exit
}

# constraints before parasitics
# A load set after read_spef is timed wrongly until the SPEF is read again.
read_sdc $env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $env(STA_SPEF)

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# list what is left unconstrained
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks

# report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# find the gate that drives clk_cmp
# The timer infers no clock gating check on a gate whose output reaches only a port,
# so the enable's margins are taken from the arrivals at the gate's two inputs.
proc driver_pin {net} {
    foreach pin [get_pins -of_objects $net] {
        if {[get_property $pin direction] eq "output"} { return $pin }
    }
    error "no cell drives net [get_full_name $net]"
}

proc clock_gate_inputs {port_name} {
    set net [get_nets $port_name]
    for {set depth 0} {$depth < 6} {incr depth} {
        set cell [get_cells -of_objects [driver_pin $net]]
        set inputs [get_pins -of_objects $cell -filter "direction == input"]
        if {[llength $inputs] > 1} {
            set reference [get_property $cell ref_name]
            if {![regexp {^sg13g2_(and2|nand2|and3|nand3)_} $reference]} {
                error "clk_cmp is gated by $reference, not an AND gate"
            }
            return $inputs
        }
        if {[llength $inputs] != 1} { error "clk_cmp passes through [get_property $cell ref_name]" }
        set net [get_nets -of_objects [lindex $inputs 0]]
    }
    error "no gate within six cells of clk_cmp"
}

# true when the pin hangs on the rst_n port through buffers and inverters alone
proc from_reset_only {pin} {
    set net [get_nets -of_objects $pin]
    for {set depth 0} {$depth < 6} {incr depth} {
        foreach port [get_ports -quiet -of_objects $net] {
            if {[get_full_name $port] eq "rst_n"} { return 1 }
        }
        set driver ""
        foreach candidate [get_pins -quiet -of_objects $net] {
            if {[get_property $candidate direction] eq "output"} { set driver $candidate }
        }
        if {$driver eq ""} { return 0 }
        set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
        if {[llength $inputs] != 1} { return 0 }
        set net [get_nets -of_objects [lindex $inputs 0]]
    }
    return 0
}

set clock_pin ""
set enable_pins {}
foreach pin [clock_gate_inputs clk_cmp] {
    if {[sta::is_clock $pin]} {
        set clock_pin $pin
    } elseif {[from_reset_only $pin]} {
        puts "clock gate input [get_full_name $pin] comes from rst_n alone, an asynchronous false path"
    } else {
        lappend enable_pins $pin
    }
}
if {$clock_pin eq "" || [llength $enable_pins] != 1} { error "the gate ahead of clk_cmp has no clock and enable pair" }
set enable_pin [lindex $enable_pins 0]

# time the enable against the clock at the gate
# The enable moves after the falling edge and must settle before the next rising one.
set period [get_property [get_clocks clk] period]
set enable_early [expr {min([get_property $enable_pin arrival_min_rise], [get_property $enable_pin arrival_min_fall])}]
set enable_late [expr {max([get_property $enable_pin arrival_max_rise], [get_property $enable_pin arrival_max_fall])}]
set clock_fall_late [get_property $clock_pin arrival_max_fall]
set clock_rise_early [expr {[get_property $clock_pin arrival_min_rise] + $period}]
puts "clock gate [get_full_name $clock_pin] [get_full_name $enable_pin]"
puts [format "clock gate hold %.4f" [expr {$enable_early - $clock_fall_late}]]
puts [format "clock gate setup %.4f" [expr {$clock_rise_early - $enable_late}]]

# report the cells on cmp in the routed netlist
report_net -digits 4 cmp

# sum the cell area
set area 0.0
foreach instance [get_cells *] {
    set area [expr {$area + [get_property [get_lib_cells -of_objects $instance] area]}]
}
puts [format "cell area %.3f" $area]

# estimate power
# cmp takes a random decision in 12 of the 20 clocks and rst_n stays high, so cmp
# makes 0.3 transitions a clock. The timer propagates activity to every other net.
set_power_activity -input_ports cmp -activity $env(STA_CMP_ACTIVITY)
set_power_activity -input_ports rst_n -activity 0.0 -duty 1.0
report_power -digits 5
