set results $::env(RESULTS)
set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "unconstrained endpoints"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Our own count, since check_setup prints nothing when it finds none. The clock tree's dummy loads end in
# outputs that drive nothing; they are no endpoints of the design.
set unconstrained 0
foreach pin [sta::endpoints] {
    if {![$pin is_top_level_port] && [get_property $pin direction] eq "output"} {
        continue
    }
    set ends [find_timing_paths -to $pin -path_delay max -unconstrained]
    if {[llength $ends] == 0 || [[lindex $ends 0] is_unconstrained]} {
        incr unconstrained
        puts "unconstrained: [get_full_name $pin]"
    }
}
puts "unconstrained endpoint count = $unconstrained"

foreach corner {slow fast} {
    foreach type {max min} {
        puts "worst $type paths at $corner"
        report_checks -corner $corner -path_delay $type -group_path_count 3 -fields {slew cap fanout} -digits 3
    }
}

foreach corner {slow fast} {
    foreach type {max min} {
        puts "worst $type paths to the drivers at $corner"
        report_checks -corner $corner -path_delay $type -to [get_ports {cell[*]}] -fields {slew cap fanout} -digits 3
    }
}
