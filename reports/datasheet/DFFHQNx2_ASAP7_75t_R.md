# DFFHQNx2_ASAP7_75t_R

This datasheet was written by `python3 -m jig_orbit.datasheet` from the files below.

| input | file | corner | run |
|---|---|---|---|
| Rs fit | build/rs/tt_0p70v_25c/fit.json | tt_0p70v_25c | make lib, all cells at tt_0p70v_25c |
| Rs check | build/rs/tt_0p70v_25c/check.json | tt_0p70v_25c | make datasheet, Rs slopes at tt_0p70v_25c |
| inversion search | build/inversion/DFFHQNx2_ASAP7_75t_R.json |  | make datasheet, inversion supplies of DFFHQNx2_ASAP7_75t_R |

The Rs fit read the libraries build/lib/jig_orbit_tt_0p70v_25c.lib.

Rs is the slope of delay against load at 40 ps input slew over the fit range divided by ln 2. It is the gate term of the gate-plus-line delay expression (transmission-line paper, Section II, expression (2)) with the 50 % threshold of the interconnect lecture notes (Delay, RC Model).

## CLK to QN

### Driver impedance

| corner | Rs rise (kohm) | Rs fall (kohm) | slope rise, fall (ps/fF) | fit loads | residual rise, fall (ps) | direct slope error rise, fall | tolerance | note |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c (0.700 V, 25 C) | 3.03 | 2.67 | 2.097, 1.850 | 11.52 to 46.08 fF | 0.62, 1.04 | -0.34 %, -1.09 % | 3 % |  |

The direct slopes are from run 'make datasheet, Rs slopes at tt_0p70v_25c'.

![Delay of CLK to QN against load at 40 ps input slew at tt_0p70v_25c, with the lines fitted over 11.52 to 46.08 fF, from the library of run 'make lib, all cells at tt_0p70v_25c'.](plots/DFFHQNx2_ASAP7_75t_R_CLK_QN_tt_0p70v_25c_load.png)

Delay of CLK to QN against load at 40 ps input slew at tt_0p70v_25c, with the lines fitted over 11.52 to 46.08 fF, from the library of run 'make lib, all cells at tt_0p70v_25c'.

### Temperature inversion

The search looks for the supply at which the slope of delay against temperature between -40 and 125 C changes sign, at 40 ps input slew and 5.76 fF load.

| edge | inversion supply | slopes 10 mV either side, or at both ends of the search |
|---|---|---|
| rise | 0.601 V, resolved to 3.3 mV in 6 steps | -0.006742 ps/K at 0.591 V and +0.005306 ps/K at 0.611 V, opposite signs |
| fall | 0.568 V, resolved to 3.3 mV in 6 steps | -0.01081 ps/K at 0.558 V and +0.008593 ps/K at 0.578 V, opposite signs |

![Delay of CLK to QN, rise, against temperature at each supply, from direct ngspice runs of run 'make datasheet, inversion supplies of DFFHQNx2_ASAP7_75t_R'. The hollow points at -55 C are an extrapolation of the device models.](plots/DFFHQNx2_ASAP7_75t_R_CLK_QN_rise_temperature.png)

Delay of CLK to QN, rise, against temperature at each supply, from direct ngspice runs of run 'make datasheet, inversion supplies of DFFHQNx2_ASAP7_75t_R'. The hollow points at -55 C are an extrapolation of the device models.

![Delay of CLK to QN, fall, against temperature at each supply, from direct ngspice runs of run 'make datasheet, inversion supplies of DFFHQNx2_ASAP7_75t_R'. The hollow points at -55 C are an extrapolation of the device models.](plots/DFFHQNx2_ASAP7_75t_R_CLK_QN_fall_temperature.png)

Delay of CLK to QN, fall, against temperature at each supply, from direct ngspice runs of run 'make datasheet, inversion supplies of DFFHQNx2_ASAP7_75t_R'. The hollow points at -55 C are an extrapolation of the device models.
