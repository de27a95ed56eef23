current_design bectrim_logic

set period 20.0
# CLK to the later of the drivers' inner latch clocks, slowest run of make driver-clock (ss, 1.08 V, -40 C)
set driver_clock_delay 0.155

create_clock -name clk -period $period [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the host and the tester change their inputs on the falling edge
set_input_delay [expr {$period / 2}] -clock clk [get_ports {D[*] RST_N SCAN_EN SCAN_IN SCAN_UPDATE}]
set_input_transition 0.2 [all_inputs]

# The drivers open on the falling edge, so every cell input must have settled by then. They close
# on the rising edge, which also launches the next code, so a cell input must not move before the
# drivers have closed.
set_output_delay 0 -max -clock clk -clock_fall [get_ports {cell[*]}]
set_output_delay [expr {-$driver_clock_delay}] -min -clock clk -add_delay [get_ports {cell[*]}]

# levels for the core and the tester's read-back, used only while the drivers stand still
set_output_delay 0 -clock clk [get_ports {SCAN_OUT tm sel[*] selb[*] tstb[*] prkb[*]}]

# 15 fF of wire to the core, as spice/bectrim.sp estimates, and a few fF of gates
set_load 0.02 [get_ports {cell[*] tm sel[*] selb[*] tstb[*] prkb[*]}]
set_load 0.05 [get_ports SCAN_OUT]
