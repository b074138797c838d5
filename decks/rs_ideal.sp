* jig-orbit Rs fitter check: ideal ramp through $resistance kohm
.options klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-18

vin in 0 pwl(0 0 $begin 0 $end $vdd)
rdrive in out ${resistance}k
cload out 0 1f

.measure tran delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
.measure tran final find v(out) at={t_stop}
.end
