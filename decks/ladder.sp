* jig-orbit wire: $length um pi ladder of $sections sections, ideal ramp at the near end
.options klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-18

vin in 0 pwl(0 0 $begin 0 $end $vdd)
$driver
$ladder
$load

.measure tran delay trig v(in) val=$half rise=1 targ v(far) val=$half rise=1
.measure tran final find v(far) at={t_stop}
.end
