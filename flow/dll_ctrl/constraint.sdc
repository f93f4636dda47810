current_design dll_ctrl

# CLOCK
# clk_ctl is refd / 8, 100 MHz at the 800 MHz reference.
set reference_period 1.25
set period [expr {8 * $reference_period}]

create_clock -name clk_ctl -period $period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk_ctl]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set codes [get_ports {coarse[*] fine_a[*] fine_b[*] line_on}]
set host_outputs [get_ports {reg_rdata[*] lock lost range_error}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]            ;# a kit buf_2 input and its wire

# DECISION
# ref_late is launched on refd's falling edge at 7.5 T, not from this block's tree, so its delay
# counts from clk at the port and the tree adds to its setup. The 0.62 ns advance is the least of
# 0.5 T and the blocks bench's 621 to 633 ps; the earliest change is taken at 7 T, below the
# 9.3 ns that bench gives, to cover a slower divider.
set decision_advance 0.62
set_input_delay -clock clk_ctl -max [expr {$period - $decision_advance}] [get_ports ref_late]
set_input_delay -clock clk_ctl -min [expr {7 * $reference_period}] [get_ports ref_late]

# REGISTER INTERFACE
set host_ports [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk_ctl -max [expr {0.2 * $period}] $host_ports
set_input_delay -clock clk_ctl -min 0 $host_ports
set_output_delay -clock clk_ctl -max [expr {0.2 * $period}] $host_outputs
set_output_delay -clock clk_ctl -min 0 $host_outputs

# CODES TO THE LINE
# The loop decks take 1.7 ns of clock tree and clock to output at ss, so the codes and the gate
# enable must arrive within that of clk at the port.
set code_delay 1.7
set_output_delay -clock clk_ctl -max [expr {$period - $code_delay}] $codes
set_output_delay -clock clk_ctl -min 0 $codes

# ASYNCHRONOUS INPUTS
# rst_n and standby enter through their own synchronisers. They keep a one-period bound on their
# wires and no hold check.
set asynchronous [get_ports {rst_n standby}]
set_input_delay -clock clk_ctl 0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous $period
set_false_path -hold -from $asynchronous
