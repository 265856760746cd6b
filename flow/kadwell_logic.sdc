# Kadwell logic timing, read by the OpenROAD flow and by the flow bench

source /opt/signoff/sdc.tcl

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pins
set host_inputs [get_ports {code[*] start en}]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# The host's registers launch on the same rising edge. We give the host's
# clock-to-output and wiring half the period, which is where the benches move
# their pins, and take 0.2 ns as its fastest clock-to-output.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 5.0 $host_inputs
set_input_delay {*}$outside -min 0.2 $host_inputs

# comp_out comes from the comparator's SR latch, which is set after comp_fire
# rises and is read by the SAR at the next rising edge. We allow comp_fire 2 ns
# to leave the logic and the StrongARM latch with its SR latch 4 ns to resolve.
# The SR latch moves no sooner than 0.3 ns after the edge that fires it.
set_input_delay {*}$outside -max 6.0 [get_ports comp_out]
set_input_delay {*}$outside -min 0.3 [get_ports comp_out]

# The latch drivers sample on the falling edge. Their set-up with the wiring to
# them is budgeted at 1.0 ns, so every output must settle within 4.0 ns of the
# rising edge; the delay of the drivers' clock buffer is kept as margin.
set_output_delay {*}$outside -clock_fall -max 1.0 [all_outputs]
set_output_delay {*}$outside -clock_fall -min 0.0 [all_outputs]

# en is an asynchronous reset: its fall clears the registers at once and is
# not timed, while its rise comes from the host's clock domain and keeps the
# recovery and removal checks through the input delays above.
set_false_path -fall_from [get_ports en]
