current_design ruban_ctrl

# clocks
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
# fb at most 1.4 GHz of ring over N = 8
create_clock -name fb -period 5.7 [get_ports fb]
set_clock_uncertainty 0.1 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % derate on cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Sampler flops launch s, k and j on the reference edge. Their delay from ref
# is 516 ps at slow and 119 ps at fast in bench/fit_counter.sp (python3 -m
# ruban.sim bench/fit_counter.sp --corner slow|fast --cells
# pfd,divider,sampler at commit 2d6a0a2, every output edge from its ref edge).
set sampler [get_ports {s[*] k[*] j[*]}]
set_input_delay -clock clk_ref -max 0.52 $sampler
set_input_delay -clock clk_ref -min 0.11 $sampler

# register bus and reset from outside flops on clk_ref, a third of the period
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write rst_n}]
set_input_delay -clock clk_ref -max 6.0 $bus_inputs
set_input_delay -clock clk_ref -min 0.5 $bus_inputs
set_output_delay -clock clk_ref -max 6.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {reg_rdata[*]}]

# Controls are levels for the core's switches and pins, settled 4 ns after
# the edge. b carries eight 1.71 um switch gates and 10 fF of wire, the
# largest load, which every output takes.
set controls [get_ports {b[*] n[*] ndiv[*] hold pfd_en div_rst pd lock lol cal_fail}]
set_output_delay -clock clk_ref -max 4.0 $controls
set_output_delay -clock clk_ref -min 0.0 $controls
set_load 0.04 [all_outputs]

# The domains meet only in the watchdog: its Gray count and acknowledge go
# into fb, and missing comes back into clk_ref and out through hold, pfd_en,
# lock and cal_fail. Each crossing is synchronised in the RTL, so it has no
# hold check, and it keeps a bound of one fb period, within which the Gray
# bits must all land.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb] 5.7
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref] 5.7
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]

# rst_n is released into the fb flops while div_rst holds fb still, for the
# ring wait of 20 reference cycles, so one reference period bounds it.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks fb] 20.0
