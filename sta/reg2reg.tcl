# sta -no_init -no_splash -exit sta/reg2reg.tcl, with LIBERTY, NETLIST, TOP, PERIOD (ns),
# CLOCK_SLEW (ns), NET and NET_LOAD (pF) in the environment

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

create_clock -name clk -period $::env(PERIOD) [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition $::env(CLOCK_SLEW) [get_ports clk]
set_input_transition $::env(CLOCK_SLEW) [get_ports d]
set_load $::env(NET_LOAD) [get_nets $::env(NET)]

# the register that drives NET launches, the one it feeds captures
set net [get_nets $::env(NET)]
set launch [get_pins -of_objects $net -filter "direction == output"]
set capture [get_pins -of_objects $net -filter "direction == input"]
if {[llength $launch] != 1 || [llength $capture] != 1} {
    error "net $::env(NET) needs one driver and one load, not [llength $launch] and [llength $capture]"
}
puts "launch [get_full_name $launch] capture [get_full_name $capture]"

foreach edge {rise fall} {
    foreach type {max min} {
        report_checks -path_delay $type -through $launch -${edge}_to $capture \
            -format full_clock -fields {slew cap} -digits 5
    }
}
