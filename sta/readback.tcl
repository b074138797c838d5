# jig_orbit.wires.design writes the header: the files, the cell arcs, the wire arcs and the line paths
source $::env(JIG_ORBIT_STA_HEADER)

foreach liberty $liberty_files {
  read_liberty $liberty
}
read_verilog $netlist
link_design $top
read_spef $spef
read_sdc $sdc

# slew and effective capacitance of each cell arc
foreach arc $cell_arcs {
  lassign $arc from to
  foreach analysis {min max} {
    puts "@@ dcalc $from $to $analysis"
    report_dcalc -from $from -to $to -$analysis -digits 6
  }
}

# wire delays
foreach arc $wire_arcs {
  lassign $arc from to
  puts "@@ edges $from $to"
  report_edges -from $from -to $to -digits 6
}

# register-to-register paths over the lines
foreach path $line_paths {
  lassign $path clock_pin data_pin
  foreach edge {rise fall} {
    puts "@@ path $clock_pin $data_pin $edge"
    report_checks -path_delay max -from $clock_pin -${edge}_to $data_pin \
      -format full -fields {slew cap} -digits 4
  }
}

puts "@@ write_sdf"
write_sdf -digits 6 -no_timestamp -no_version $sdf_out
puts "@@ end"
