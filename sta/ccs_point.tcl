# One unseen point of the ccs_sta check: a cell driving a pi net, timed through a single arc.
# overtime.sta writes CORNER/NNN.v, CORNER/NNN.spef and CORNER/run.tcl, which calls this proc for every point.
# To run one point by hand from the repository root, put these lines in point.tcl and run
# `sta -no_init -exit point.tcl` (WORK is the folder that overtime.sta was given):
#   read_liberty build/lib/sample/merged/tt_025C_1v80.lib
#   source sta/ccs_point.tcl
#   sta::set_debug ccs_dcalc 1
#   ccs_point ccs_ceff inv_rise point000 WORK/tt_025C_1v80/000.v WORK/tt_025C_1v80/000.spef \
#     A Y negative_unate fall rise 0.3 {}
# The arguments after the SPEF are the input and output pins, the arc's sense, the input and output edges, the input
# slew in ns and the side inputs as a list of pin and value ({B 1}).

proc ccs_point {calculator label top verilog spef input output sense in_edge out_edge slew_ns side} {
  read_verilog $verilog
  link_design $top
  read_spef $spef
  set_delay_calculator $calculator
  set_input_transition $slew_ns [get_ports $input]
  foreach {pin value} $side {
    set_case_analysis $value [get_ports $pin]
  }

  # Keep one graph edge into the output pin. OpenSTA keeps the worst slew over every arc into a pin, and
  # case analysis does not prune arcs without `when`, so the other arcs are disabled by hand.
  set kept 0
  foreach edge [get_timing_edges -to [get_pins u0/$output]] {
    set from [get_full_name [get_property $edge from_pin]]
    if {$from == "u0/$input" && [get_property $edge sense] == $sense} {
      incr kept
    } else {
      set_disable_timing $edge
    }
  }
  if {$kept != 1} {
    error "ccs_point $label: $kept $sense edges from u0/$input to u0/$output"
  }

  # The delay calculation runs lazily inside report_checks, so its debug lines follow the marker.
  puts "ccs_point $calculator $label"
  report_checks -unconstrained -${in_edge}_from [get_ports $input] -${out_edge}_to [get_ports $output] \
    -fields {slew cap} -digits 6
}
