# jig_orbit.views.sdf writes the header: the files and the SDF to read
source $::env(JIG_ORBIT_STA_HEADER)

foreach liberty $liberty_files {
  read_liberty $liberty
}
read_verilog $netlist
link_design $top
read_sdc $sdc

puts "@@ read_sdf"
read_sdf $sdf

puts "@@ annotated_delay"
report_annotated_delay

puts "@@ annotated_check"
report_annotated_check -setup -hold

puts "@@ end"
