# Chain arrival

# Read the settings
foreach name {OPVAR_LIBERTY OPVAR_NETLIST OPVAR_TOP OPVAR_INPUT_SLEW} {
  if {![info exists ::env($name)]} {
    puts "error: environment variable $name is not set"
    exit 1
  }
}

# Load library and chain
read_liberty $::env(OPVAR_LIBERTY)
read_verilog $::env(OPVAR_NETLIST)
link_design $::env(OPVAR_TOP)

# Drive the input
# The slew is given in seconds, so it is converted after the library has set the time unit.
set_input_transition [sta::time_sta_ui $::env(OPVAR_INPUT_SLEW)] [get_ports in]

# Remove wire load
# The ngspice chain has no wiring, and set_load on a net overrides any
# default wire load that the library names.
set_load 0 [get_nets *]

# Report both input edges
foreach edge {rise fall} {
  set ends [find_timing_paths -unconstrained -${edge}_from [get_ports in] -to [get_ports out] -path_delay max]
  if {[llength $ends] != 1} {
    puts "error: [llength $ends] paths from $edge at in to out"
    exit 1
  }
  set end [lindex $ends 0]
  set path [$end path]
  switch -- [$path edge] {
    "^" { set out_edge rise }
    "v" { set out_edge fall }
    default {
      puts "error: unknown output edge [$path edge]"
      exit 1
    }
  }

  # List every pin on the path with its arrival
  set points [get_property $end points]
  foreach point $points {
    switch -- [$point edge] {
      "^" { set point_edge rise }
      "v" { set point_edge fall }
      default {
        puts "error: unknown edge [$point edge] at [get_full_name [$point pin]]"
        exit 1
      }
    }
    puts [format "point %s_in %s %.6f ps %s" $edge [get_full_name [$point pin]] \
      [expr {[$point arrival] * 1e12}] $point_edge]
  }
  puts [format "arrival %s_in %.6f ps out_%s points %d" $edge [expr {[$path arrival] * 1e12}] $out_edge \
    [llength $points]]
}
