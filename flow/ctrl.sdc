# The port delays count from the registers' mean clock arrival once the clock tree is built, with
# at_mean_arrival of the sign-off tool, and from the clock port before it.
source /opt/signoff/sdc.tcl

# CLOCK
# 16 MHz from the radio controller
set period 62.5
create_clock -name clk -period $period [get_ports clk]
# jitter of the radio controller's clock, and skew between its tree and ctrl's
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATE
# 5% on every cell and net delay, early and late, for on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# en, range_sel and rst_n come straight from the radio controller's flops
set controller_inputs [get_ports {en range_sel rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtp_1 -pin Q $controller_inputs
# ready goes to one D pin of the radio controller; pd, hold and range go to the IP's analog
# blocks, whose power-down and hold inverters and range switches are a few fF, plus the wire
set analog_outputs [get_ports {pd hold range}]
set_load 0.01 [get_ports ready]
set_load 0.02 $analog_outputs

# PORT DELAYS
set outside [at_mean_arrival clk]
# The controller's flops are clocked from the same 16 MHz tree. Their clock-to-Q (under 1 ns at
# the slow corner) and a buffered wire across the die to the IP get 10% of the period; the
# fastest arrival is a bare clock-to-Q of one flop at the fast corner.
set_input_delay {*}$outside -max [expr {0.1 * $period}] $controller_inputs
set_input_delay {*}$outside -min 0.2 $controller_inputs
# ready: the same wire back and the setup of the controller's flop, 10% of the period; for hold,
# that flop's hold time, about zero, with the wire left out in ctrl's disfavour
set_output_delay {*}$outside -max [expr {0.1 * $period}] [get_ports ready]
set_output_delay {*}$outside -min 0.0 [get_ports ready]
# pd, hold and range are sampled by no clock: the analog blocks act on them in continuous time,
# and the sequence is counted in whole cycles of 62.5 ns. They must settle within half a period
# of the edge, so that each cycle's state is clean long before the next edge; an analog pin has
# no hold time.
set_output_delay {*}$outside -max [expr {0.5 * $period}] $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs
