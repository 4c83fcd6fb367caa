# Map a design onto one written library (yosys -c tcl/map.tcl)
yosys -import

# read and synthesise
read_verilog $::env(DESIGN)
synth -flatten -top $::env(TOP)

# Yosys' default Liberty script ends in ABC's &nf mapper, which crashes (signal 11) on a
# library with no buffer cell, as every ivshift library is; the classic mapper is used instead.
abc -liberty $::env(LIBERTY) -script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map;topo"
opt_clean -purge

# report and write
tee -o $::env(NETLIST).stat stat -liberty $::env(LIBERTY)
write_verilog -noattr -noexpr $::env(NETLIST)
