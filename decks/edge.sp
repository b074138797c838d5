* jig-orbit edge run: $cell at $corner
.include $model
.include $netlist
.options klu method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-16
.temp $temp

vvdd vdd 0 pwl(0 0 $ramp_supply $vdd)
vvss vss 0 0
$sources
$loads
xdut $nodes $cell

.measure tran delay trig v({trigger}) val=$vin td={t_trigger} {trigger_edge}=1 targ v({output}) val=$vout td={t_trigger} {output_edge}=1
.measure tran slew trig v({output}) val={slew_from} td={t_trigger} {output_edge}=1 targ v({output}) val={slew_to} td={t_trigger} {output_edge}=1
.measure tran initial find v({output}) at={t_start}
.measure tran final find v({output}) at={t_stop}
.measure tran lowest min v({output}) from={t_watch} to={t_stop}
.measure tran highest max v({output}) from={t_watch} to={t_stop}
.measure tran charge integ i(v{driven}) from={t_from} to={t_to}
.end
