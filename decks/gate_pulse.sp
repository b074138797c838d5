* jig-orbit clock gate pulse run: $cell at $corner
.include $model
.include $netlist
.options klu method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-16
.temp $temp

vvdd vdd 0 pwl(0 0 $ramp_supply $vdd)
vvss vss 0 0
$sources
$loads
xdut $nodes $cell

.measure tran delay trig v({clock}) val=$vin td={t_rise} rise=1 targ v({output}) val=$vout td={t_rise} rise=1
.measure tran dropped when v({output})={upper} td={t_rise} fall=1
.measure tran release trig v({clock}) val=$vin td={t_fall} fall=1 targ v({output}) val=$vout td={t_rise} fall=1
.measure tran peak max v({output}) from={t_rise} to={t_stop}
.measure tran trough min v({output}) from={t_rise} to={t_stop}
.measure tran final find v({output}) at={t_stop}
.end
