# Timing scripts

`map.tcl` is the Yosys mapping script (`yosys -c tcl/map.tcl`) and `paths.tcl` the OpenSTA path script (`sta -no_splash -exit tcl/paths.tcl`). Both take their inputs from the environment, and `python3 -m ivshift paths` (ivshift/paths.py) sets it.

| variable | script | meaning |
|---|---|---|
| `DESIGN`, `TOP` | map | the design's Verilog and its top module |
| `LIBERTY` | both | the written library |
| `NETLIST` | both | the mapped netlist, written by map and read by paths |
| `SLEW`, `LOAD` | paths | input transition in ns on every input, load in pF on every output |
| `ENDPOINTS`, `PER_ENDPOINT` | paths | how many worst endpoints, and how many paths by pins to each, are reported |
| `VECTORS` | paths | a file of paths, one per line with its side inputs, to time under case analysis instead |
