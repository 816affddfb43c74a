# Insigma controller constraints

source /opt/signoff/sdc.tcl

set period 250.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports dec]
set_load 0.01 [get_ports {ph loop_rst bias_en range_sel}]
set_load 0.02 [get_ports {count[*] done ready}]

set outside [at_mean_arrival clk]

# Align ph with the registers
# ph leaves as data, not as a generated clock, because a forwarded clock's latency mixes the corners in
# one session. Its rising edge, on which the comparator latches, must stay within 2 ns of the registers' clock.
set_output_delay {*}$outside -rise -max [expr {$period - 2.0}] [get_ports ph]
set_output_delay {*}$outside -rise -min 2.0 [get_ports ph]

# Budget the front end
# dec changes after ph rises, up to 10 ns later while the comparator resolves, so its window is that of ph
# widened by 10 ns.
set_input_delay {*}$outside -max 12.0 [get_ports dec]
set_input_delay {*}$outside -min -2.0 [get_ports dec]
set_output_delay {*}$outside -max [expr {0.5 * $period}] [get_ports {loop_rst bias_en range_sel}]
set_output_delay {*}$outside -min 0.0 [get_ports {loop_rst bias_en range_sel}]

# Budget the host ports
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {window[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {window[*]}]
set_output_delay {*}$outside -max [expr {0.5 * $period}] [get_ports {count[*] done ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {count[*] done ready}]

# Bound the asynchronous inputs
# en and range enter two-stage synchronisers. range is a static input, read only at a wake, so it is bounded
# like en. Every register holds its reset value while rst_n is released, so the release needs no clock edge.
# All three keep a path bound and lose their hold and removal checks.
set_input_delay -clock clk 0.0 [get_ports {en range rst_n}]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {en range rst_n}]
set_false_path -hold -from [get_ports {en range rst_n}]
