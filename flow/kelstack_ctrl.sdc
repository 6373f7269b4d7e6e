# ----------------------------------------------------------------------------
# kelstack_ctrl.sdc  constraints of the control block
# ----------------------------------------------------------------------------

set period 31.25

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# trim_we clocks the trim register, so that a code written with clk stopped
# still lands. Writes must come at least one clk period apart, so trim_we is
# timed as a clock of that period.

create_clock -name clk     -period $period [get_ports clk]
create_clock -name trim_we -period $period [get_ports trim_we]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.10 [all_clocks]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# trim_d and trim_sel must be valid 2 ns before trim_we rises and held 2 ns
# after it
set_input_delay -clock trim_we -max [expr {$period - 2.0}] [get_ports {trim_d[*] trim_sel}]
set_input_delay -clock trim_we -min 2.0                    [get_ports {trim_d[*] trim_sel}]

# en, rst_n and mode are asynchronous. The fall of en or rst_n clears the
# registers at once, the release of the sequencer is synchronised to clk,
# trim_we stays low while rst_n rises, and mode reaches only the first stage
# of its synchroniser, so their paths keep a bound but no hold check.
set_input_delay -clock clk 0.0 [get_ports {en rst_n mode}]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports {en rst_n mode}]
set_false_path -hold -from [get_ports {en rst_n mode}]

# trim moves with a write and with a change of high
set_output_delay -clock clk     [expr {0.2 * $period}] [get_ports {pd high ready}]
set_output_delay -clock trim_we [expr {0.2 * $period}] [get_ports {trim[*]}]
set_output_delay -clock clk     [expr {0.2 * $period}] [get_ports {trim[*]}] -add_delay
