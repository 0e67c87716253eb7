# Controller timing

set clk_period 200.0

create_clock -name clk -period $clk_period [get_ports clk]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Host inputs
# START, PD and RST_N come from logic on CLK outside the macro.
set host [get_ports {start pd rst_n}]
set_input_delay -clock clk -max [expr 0.3 * $clk_period] $host
set_input_delay -clock clk -min 0.0 $host

# Comparator decisions
# The latches decide 10 to 20 ns after the early sampling phase, which rises a few ns after CLK.
set decisions [get_ports {cmph cmpl}]
set_input_delay -clock clk -max 40.0 $decisions
set_input_delay -clock clk -min 10.0 $decisions

# Enables gated with the sampling phase
# swdrv ANDs these with the sampling phase itself, which rises at least 2 ns after CLK. They
# must settle within 1.5 ns of the edge at the macro's CLK pin, the clock tree included, and the
# power-down clamps between the controller and swdrv take part of the rest.
set gated [get_ports {integ dbl ff rf}]
set_output_delay -clock clk -max [expr $clk_period - 1.5] $gated
set_output_delay -clock clk -min 0.0 $gated

# Levels and latched enables
# swdrv's latches close when the sampling phase falls, half a period after CLK. These settle
# within a quarter period, well before that.
set levels [get_ports {rstf swap xcf ref_en tern tie awake}]
set_output_delay -clock clk -max [expr 0.75 * $clk_period] $levels
set_output_delay -clock clk -min 0.0 $levels

# Code to the host, read at the next edge
set code [get_ports {dout[*] drdy}]
set_output_delay -clock clk -max [expr 0.5 * $clk_period] $code
set_output_delay -clock clk -min 0.0 $code

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
