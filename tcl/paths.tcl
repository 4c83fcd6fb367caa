# Longest paths of a mapped design (sta -no_splash -exit tcl/paths.tcl)
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# drive every input with one ramp and load every output
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]

proc report_path {args} {
  report_checks -unconstrained -path_delay max -digits 5 -fields {slew cap input_pins} {*}$args
}

# report the worst endpoints, then the longest paths of each by pins, rising and falling
if {![info exists ::env(VECTORS)]} {
  # find_timing_paths leaves OpenSTA to crash (signal 11) on exit, so the endpoints are
  # read from the summary report instead
  with_output_to_variable summary {
    report_checks -unconstrained -path_delay max -group_path_count $::env(ENDPOINTS) -endpoint_path_count 1 -format end
  }
  foreach line [split $summary "\n"] {
    if {![regexp {^(\S+) \(output\)} $line -> port]} {
      continue
    }
    foreach edge {rise fall} {
      puts "== path $port $edge"
      report_path -${edge}_to [get_ports $port] -group_path_count $::env(PER_ENDPOINT) \
        -endpoint_path_count $::env(PER_ENDPOINT) -unique_paths_to_endpoint
    }
  }
}

# time listed paths with their side inputs held by case analysis
if {[info exists ::env(VECTORS)]} {
  set stream [open $::env(VECTORS)]
  while {[gets $stream line] >= 0} {
    lassign $line label start start_edge end end_edge cases
    # A held input never switches. OpenSTA still merges the slew of its arcs into the nets
    # they drive, so its transition is set to zero.
    foreach {port value} $cases {
      set_case_analysis $value [get_ports $port]
      set_input_transition 0 [get_ports $port]
    }
    puts "== vector $label"
    report_path -${start_edge}_from [get_ports $start] -${end_edge}_to [get_ports $end]
    foreach {port value} $cases {
      unset_case_analysis [get_ports $port]
      set_input_transition $::env(SLEW) [get_ports $port]
    }
  }
  close $stream
}
