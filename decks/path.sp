* jig-orbit timed path: $launch to $capture over $net at $corner
.include $model
$netlists
.options klu method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-16
.temp $temp

vvdd vdd 0 pwl(0 0 20p $vdd)
vvss vss 0 0
vclk clk 0 pwl($clock)
vdata data 0 pwl($data)
$instances
$ladder

.measure tran path_rise trig v(clk) val=$half td=$first_from $clock_edge=1 targ v($far) val=$half td=$first_from rise=1
.measure tran near_rise trig v(clk) val=$half td=$first_from $clock_edge=1 targ v($near) val=$half td=$first_from rise=1
.measure tran path_fall trig v(clk) val=$half td=$second_from $clock_edge=1 targ v($far) val=$half td=$second_from fall=1
.measure tran near_fall trig v(clk) val=$half td=$second_from $clock_edge=1 targ v($near) val=$half td=$second_from fall=1
.measure tran low_before find v($far) at=$first_from
.measure tran high_before find v($far) at=$second_from
.measure tran low_after find v($far) at=$stop_before
.end
