* jig-orbit $kind: $cell $related to $pin $edge, $length um of $layer in $sections sections at $corner
.include $model
$netlists
.options klu method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-16
.temp $temp

vvdd vdd 0 pwl(0 0 $ramp_supply $vdd)
vvss vss 0 0
$sources
xdut $nodes $cell
xleft $left_nodes $neighbour
xright $right_nodes $neighbour

$lines
cload_left left_far 0 $load
cload_victim far 0 $load
cload_right right_far 0 $load

.measure tran delay trig v({trigger}) val=$vin td={t_trigger} {trigger_edge}=1 targ v(far) val=$vout td={t_trigger} {edge}=1
.measure tran slew trig v(far) val={slew_from} td={t_trigger} {edge}=1 targ v(far) val={slew_to} td={t_trigger} {edge}=1
.measure tran near trig v({trigger}) val=$vin td={t_trigger} {trigger_edge}=1 targ v(near) val=$vout td={t_trigger} {edge}=1
.measure tran left_delay trig v(left_in) val=$vin td={t_left} {left_input_edge}=1 targ v(left_near) val=$vout td={t_left} {left_edge}=1
.measure tran right_delay trig v(right_in) val=$vin td={t_right} {right_input_edge}=1 targ v(right_near) val=$vout td={t_right} {right_edge}=1
.measure tran far_before find v(far) at={t_before}
.measure tran left_before find v(left_far) at={t_before}
.measure tran right_before find v(right_far) at={t_before}
.measure tran far_after find v(far) at={t_stop}
.measure tran left_after find v(left_far) at={t_stop}
.measure tran right_after find v(right_far) at={t_stop}
.end
