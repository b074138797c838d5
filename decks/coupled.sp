* jig-orbit reduced coupled lines: $title
.options klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-18

$sources
$lines
$loads

.measure tran far_first when v(far_victim)={first} {edge}=1
.measure tran far_first_last when v(far_victim)={first} {edge}=last
.measure tran far_middle when v(far_victim)={middle} {edge}=1
.measure tran far_middle_last when v(far_victim)={middle} {edge}=last
.measure tran far_second when v(far_victim)={second} {edge}=1
.measure tran far_second_last when v(far_victim)={second} {edge}=last
.measure tran near_middle when v(near_victim)={middle} {edge}=1
.measure tran near_middle_last when v(near_victim)={middle} {edge}=last
.measure tran side_middle when v(near_left)={side_middle} {side_edge}=1
.measure tran final find v(far_victim) at={t_stop}
.measure tran side_final find v(far_left) at={t_stop}
.end
