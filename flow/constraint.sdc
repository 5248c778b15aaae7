# rx_logic timing constraints
set period 4.0

# Clock. The word register loads every second cycle under an enable (the 125 MHz
# strobe), so every path is a single-cycle path and no multicycle path is set.
create_clock -name clk250 -period $period [get_ports clk250]

# clk250 comes from the interpolators, and a code step moves one edge by 15.6 ps, so the
# setup uncertainty covers that step and the clock jitter
set_clock_uncertainty -setup 0.10 [get_clocks clk250]
set_clock_uncertainty -hold 0.05 [get_clocks clk250]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port groups
set demux_inputs [get_ports {dout[*] eout[*]}]
set register_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set analog_outputs [get_ports {pi_sel[*] pi_wt[*] dac_code[*] trim[*] cal_en}]
set chip_outputs [get_ports {word[*] word_valid lock status[*] state[*] pi_code[*] reg_rdata[*]}]
set asynchronous_inputs [get_ports {rst_n pd}]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk250]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.020 [all_outputs]

# The demultiplexer retimes on the same clk250 edge at the port. Its outputs change about
# 0.15 ns after the edge at typical, so 0.5 ns covers the slow corner and the wire, and
# 0.1 ns is the earliest change at the fast corner.
set_input_delay -clock clk250 -max 0.5 $demux_inputs
set_input_delay -clock clk250 -min 0.1 $demux_inputs

# cm_ok is the window comparator's level and may change at any time. Its two-stage
# synchroniser takes the metastability, so the delay only keeps the wire to the first
# stage within half a period.
set_input_delay -clock clk250 -max 2.0 [get_ports cm_ok]
set_input_delay -clock clk250 -min 0.0 [get_ports cm_ok]

# The chip writes the register block and reads the word from its own clk250 registers. We
# give its side of each port 30% of the period. Its registers sit behind a clock tree like
# ours, which takes more than 0.5 ns at the fast corner, so that much is taken for hold.
set_input_delay -clock clk250 -max 1.2 $register_inputs
set_input_delay -clock clk250 -min 0.5 $register_inputs
set_output_delay -clock clk250 -max 1.2 $chip_outputs
set_output_delay -clock clk250 -min 0.0 $chip_outputs

# The interpolator slices retime pi_sel and pi_wt on an edge that slides over the whole
# period, and any mix of old and new bits is a valid state. The controls only have to
# settle within the cycle, less 0.5 ns for the run across rx_top and the slice's setup.
# dac_code, trim and cal_en are static while the loop runs and share the budget.
set_output_delay -clock clk250 -max 0.5 $analog_outputs
set_output_delay -clock clk250 -min 0.0 $analog_outputs

# rst_n and pd are asynchronous. pd only clears the reset synchroniser, whose release
# passes two stages. rst_n also releases registers directly, and each of them either
# reloads the value it holds or a value with no meaning yet, while the sequencer waits for
# the synchronised release two edges later. We keep a one-period bound on the release so
# that every register leaves reset before then, and drop the hold check.
set_max_delay $period -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
