* jig-orbit held output: $cell at $corner, $output forced to $forced V
.include $model
.include $netlist
.options klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-18
.temp $temp

vvdd vdd 0 $vdd
vvss vss 0 0
vinput $input 0 $level
vforce $output 0 $forced
xdut $nodes $cell

.measure tran current find i(vforce) at={t_read}
.end
