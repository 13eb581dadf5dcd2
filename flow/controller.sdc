# ============================================================================
# controller.sdc    controller constraints at the converter's 100 MHz clock
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]

# jitter of the outside clock
set_clock_uncertainty -setup 0.1  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

# clk comes from the inverter pair of the phases block, dec through the
# buffer after the comparator's SR latch
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {dec rst_n}]

# d7 drives sixteen unit inverters in its bottom switch, about 40 fF with its
# wire. Every output is given that load and a little more.
set_load 0.05 [all_outputs]

# ----------------------------------------------------------------------------
# Comparator decision
# ----------------------------------------------------------------------------

# clk_cmp rises at the falling edge of clk, and dec settles within 4 ns of it
# (the metastable_settle row), so it arrives 9 ns after the rising edge at
# the latest. It never moves before clk_cmp rises.
set_input_delay -max 9.0 -clock clk [get_ports dec]
set_input_delay -min 5.0 -clock clk [get_ports dec]

# ----------------------------------------------------------------------------
# Switch drivers and data
# ----------------------------------------------------------------------------

# Every output must reach its pin within 2.0 ns of the clock edge, the
# controller delay with which the settling bench is run at ss_cold and ss_hot.
set_output_delay -max 8.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------

# rst_n clears the two synchronizer registers and nothing else. Its release
# is taken up by the synchronizer, so no timing from the pin applies.
set_false_path -from [get_ports rst_n]
