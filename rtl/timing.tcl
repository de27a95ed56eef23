set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corner typ_1p20V_25C
if {[info exists ::env(CORNER)]} { set corner $::env(CORNER) }

read_liberty $lib/sg13g2_stdcell_$corner.lib
read_verilog build/rtl/datapath.v
link_design datapath

# 5 fF stands in for the gate of one analog driver; its input is not drawn yet.
create_clock -name clk -period 20 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_transition 0.2 [all_inputs]
set_input_delay 0 -clock clk [get_ports {D[*] RST_N}]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]

report_checks -path_delay max -to [all_outputs] -format end -group_path_count 19 -digits 3
report_checks -path_delay min -to [all_outputs] -format end -group_path_count 19 -digits 3
report_checks -path_delay max -to [all_outputs] -fields {slew cap fanout} -digits 3
