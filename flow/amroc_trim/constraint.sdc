# amroc trim register constraints
# clk is the option-byte loader's bus clock, 10 ns; the loader's ports take 20% of the period
# on each side, rst_n too: the release of the asynchronous reset is timed as recovery and removal.

current_design amroc_trim

# bus clock
set clock_period 10.0
set io_fraction 0.2
create_clock -name clk -period $clock_period [get_ports clk]

# loader ports, reset included
set io_delay [expr {$clock_period * $io_fraction}]
set_input_delay $io_delay -clock clk [get_ports {rst_n load data[*]}]
set_output_delay $io_delay -clock clk [get_ports {trim[*]}]
