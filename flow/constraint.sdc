# ==============================================================================
# constraint.sdc : tapir_ctrl in its column, 14 MHz
# ==============================================================================

current_design tapir_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 71.43

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set config_inputs [get_ports {rst_n trim_load trim_in[*] test_en test_top test_dac[*]}]

set_driving_cell -lib_cell sg13g2_buf_4  -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports comp]
set_driving_cell -lib_cell sg13g2_buf_2  -pin X $config_inputs

# Every output drives one kit buffer (2.6 fF) ahead of the analog drivers,
# with its wire.
set_load 0.010 [all_outputs]

set_max_fanout 8 [current_design]

# ------------------------------------------------------------------------------
# Input delays
# ------------------------------------------------------------------------------

# comp leaves the comparator's SR latch after the falling edge that fires the
# StrongARM, and is read at the next rising edge. A slow decision may take
# 30 ns of the 35.7 ns half period.
set_input_delay -clock clk -clock_fall -max 30.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min  0.3 [get_ports comp]

# Reset release and the trim and test inputs come from registers of the
# digital periphery on the same clock.
set_input_delay -clock clk -max 2.0 $config_inputs
set_input_delay -clock clk -min 0.5 $config_inputs

# ------------------------------------------------------------------------------
# Output delays
# ------------------------------------------------------------------------------

# The drivers, DAC and preamplifier settle in the half period before the
# comparator fires, so every output must be stable 10 ns after the rising edge.
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
