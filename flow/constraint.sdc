current_design decimator

create_clock -name clk -period 4.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# fdc outputs
# fdc_window measures the fdc outputs from the rising edge at the clk pin, which this clock also
# reaches with no tree, so the delays count from the ideal edge. each output is the slice's delayed
# copy, taken a clock after the tap was sampled, so a sample that resolves slowly no longer delays it.
# min lies under the earliest change anywhere (0.265 ns with ff transistors at 1.98 V and -40 C) and
# max over the latest (0.60 ns at ss_cold) with room to spare.
# the outputs are loaded in the bench, so they get a transition and no driving cell.
set fdc_inputs [get_ports {fdc_a[*] fdc_b[*]}]
set_input_delay -clock clk -min 0.25 $fdc_inputs
set_input_delay -clock clk -max 1.20 $fdc_inputs
set_input_transition 0.3 $fdc_inputs

# word outputs
# taken by a register of the system on the same clock next to the block, so 1 ns covers its setup
# and the route at the slow corner, and 0 its hold.
set word_outputs [get_ports {dout[*] dout_valid}]
set_output_delay -clock clk -max 1.0 $word_outputs
set_output_delay -clock clk -min 0.0 $word_outputs
set_load 0.01 $word_outputs

# asynchronous reset
# rst_n is not timed. registers that leave reset a clock apart only drop leading bits or a carry,
# which is a constant in an integrator, and the combs remove it by the third word.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# combs
# sample_last, comb, comb_last and dout load only under strobe, once every 25 clocks, so the paths
# from one of them to the next have 25 clocks. sample loads under capture, one clock after strobe,
# so its paths to them have 24. a register's hold loop onto itself keeps one clock.
proc word_registers {name} {
    get_cells -regexp [string cat $name {\[[0-9]+\].*}]
}
set_multicycle_path -setup 24 -from [word_registers sample] -to [list [word_registers sample_last] [word_registers comb]]
set_multicycle_path -hold 23 -from [word_registers sample] -to [list [word_registers sample_last] [word_registers comb]]
set_multicycle_path -setup 25 -from [word_registers sample_last] -to [word_registers comb]
set_multicycle_path -hold 24 -from [word_registers sample_last] -to [word_registers comb]
set_multicycle_path -setup 25 -from [word_registers comb] -to [list [word_registers comb_last] [word_registers dout]]
set_multicycle_path -hold 24 -from [word_registers comb] -to [list [word_registers comb_last] [word_registers dout]]
set_multicycle_path -setup 25 -from [word_registers comb_last] -to [word_registers dout]
set_multicycle_path -hold 24 -from [word_registers comb_last] -to [word_registers dout]
