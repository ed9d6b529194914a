# sar_logic constraints

set clk_period 1000.0
set outputs_early [list smp smp_b dnp* dnn* upp_b* upn_b* code* done raw*]

# clock from two kit inverters
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {clk rst_n cmp}]

# comparator clock, gated from clk
# A combinational generated clock on the port stops the timer from tracing clk_cmp's
# latency through the enable register.
create_generated_clock -name clk_cmp -combinational -source [get_ports clk] [get_ports clk_cmp]

# comparator decision
# cmp settles within 200 ns of clk_cmp (the comparator's resolution row), and 10 ns more
# cover the clock gate and the kit inverters between clk and the comparator. The latch
# holds its decision through reset, so cmp never moves before clk_cmp rises.
set_input_delay -clock clk -max 210.0 [get_ports cmp]
set_input_delay -clock clk -min 2.0 [get_ports cmp]

# reset release
# rst_n is asynchronous and clears only the two-stage synchroniser, so its paths keep
# a 50 ns bound and no hold check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 50.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# reset assertion on the outputs
# rst_n also gates every output, so that a reset forces them known at once. The
# registers behind the gates leave reset two clocks after rst_n rises, so this
# asynchronous path has no clock edge to meet.
set_false_path -from [get_ports rst_n] -to [all_outputs]

# outputs valid 50 ns after either clock edge
# The bottom plates settle for the rest of the half period, so every output is held
# to the edge after the one that launched it.
set_output_delay -clock clk -max [expr {$clk_period / 2 - 50.0}] [get_ports $outputs_early]
set_output_delay -clock clk -clock_fall -add_delay -max [expr {$clk_period / 2 - 50.0}] [get_ports $outputs_early]
set_output_delay -clock clk -min 0.0 [get_ports $outputs_early]
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 [get_ports $outputs_early]

# kit inverter and a short route on every output
set_load 0.005 [all_outputs]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
