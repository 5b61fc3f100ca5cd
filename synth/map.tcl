# yosys -c synth/map.tcl, with LIBERTY, VERILOG, TOP, NETLIST and JSON in the environment

yosys read_liberty -lib $::env(LIBERTY)
yosys read_verilog $::env(VERILOG)
yosys hierarchy -check -top $::env(TOP)

yosys proc
yosys opt
yosys techmap
yosys opt

yosys dfflibmap -liberty $::env(LIBERTY)
yosys opt_clean

# registers named after the stage they hold, so the timing scripts can find them
yosys rename -wire -suffix _reg
yosys stat -liberty $::env(LIBERTY)

yosys write_verilog -noattr $::env(NETLIST)
yosys write_json $::env(JSON)
