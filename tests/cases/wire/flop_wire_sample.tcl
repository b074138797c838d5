# run as: WIRE_OUT=folder yosys -c flop_wire_sample.tcl
set here [file dirname [file normalize [info script]]]
set library [file normalize $here/../../../lib/jig_orbit_sample_tt_0p70v_25c.lib]
set out $::env(WIRE_OUT)

yosys read_verilog [file normalize $here/../../../design/flop_wire_sample.v]
yosys hierarchy -top flop_wire_sample
yosys proc
yosys opt
yosys techmap
yosys opt

yosys read_liberty -lib $library
yosys dfflibmap -liberty $library
yosys opt -full
yosys techmap -map [file normalize $here/../../../design/inverter_map.v]
yosys opt_clean

# write_verilog would give the internal cell names new ones, which the JSON would not share
yosys rename -enumerate

yosys write_json $out/flop_wire_sample.json
yosys write_verilog -noattr $out/flop_wire_sample.v
