# DFFHQNx2_ASAP7_75t_R

This datasheet was written by `python3 -m jig_orbit.figures.datasheet` from the files below.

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


## Wires at tt_0p70v_25c

Reduced model of run 'make datasheet, wire figures at tt_0p70v_25c': three coupled lines, delay from the related pin's 50 % crossing to the victim's far-end 50 % crossing and far-end 10-90 % slew, at 40 ps input slew, with the D pin of DFFHQNx2_ASAP7_75t_R (0.545 fF) at every far end. The wire values are test inputs from tests/cases/wire_tech.lef, not figures of the kit. Coupling per side, k Cc (fF/um): M2: in-phase 0, quiet 0.05, out-of-phase 0.1; M3: in-phase 0, quiet 0.045, out-of-phase 0.09.

Points of the fixed sample were run directly (run make datasheet, direct coupled runs at tt_0p70v_25c). A point whose reduced figure misses its direct run by more than 5 % is left out and named below. The other lengths have no direct run of their own, so where the points around them miss they may be off by as much.

### CLK to QN

Output rise, delay and far-end slew (ps):

| length (um) | M2 in-phase | M2 quiet | M2 out-of-phase | M3 in-phase | M3 quiet | M3 out-of-phase |
|---|---|---|---|---|---|---|
| 10 | 63.9, 18.0 | 68.2, 25.2 | 74.6, 30.3 | 63.7, 17.8 | 67.7, 24.4 | 73.5, 29.0 |
| 20 | 66.3, 20.2 | 73.2, 34.0 | 83.9, 43.5 | 65.8, 19.7 | 72.2, 32.1 | 82.0, 40.6 |
| 50 | 72.1, 29.8 | 85.4, 64.4 | 105.3, 90.7 | 71.3, 27.9 | 83.4, 58.3 | 101.4, 82.2 |
| 75 |  |  | 126.6, 127.2 |  |  | 119.4, 112.5 |
| 100 | left out | left out | left out | 80.4, 47.3 | left out | left out |
| 150 |  | 137.0, 242.4 | 218.8, 337.8 |  | 126.6, 204.6 | 194.8, 284.5 |
| 200 | 114.4, 112.8 | 174.5, 378.5 | 305.3, 526.2 | 106.2, 98.3 | 157.2, 314.9 | 264.9, 439.3 |
| 300 | 161.0, 199.4 | 273.9, 742.3 | 536.5, 1017.1 | 144.2, 168.9 | 237.7, 608.5 | 451.2, 838.4 |
| 500 | left out | left out | left out | left out | left out | left out |

![Delay and far-end slew of CLK to QN, output rise, against length at tt_0p70v_25c, by the reduced model of run 'make datasheet, wire figures at tt_0p70v_25c', points that miss their direct run left out. The wire values are test inputs from tests/cases/wire_tech.lef, not figures of the kit.](plots/DFFHQNx2_ASAP7_75t_R_CLK_QN_rise_tt_0p70v_25c_length.png)

Delay and far-end slew of CLK to QN, output rise, against length at tt_0p70v_25c, by the reduced model of run 'make datasheet, wire figures at tt_0p70v_25c', points that miss their direct run left out. The wire values are test inputs from tests/cases/wire_tech.lef, not figures of the kit.

Output fall, delay and far-end slew (ps):

| length (um) | M2 in-phase | M2 quiet | M2 out-of-phase | M3 in-phase | M3 quiet | M3 out-of-phase |
|---|---|---|---|---|---|---|
| 10 | left out | 72.5, 27.7 | 79.2, 32.1 | 67.6, 18.7 | 72.0, 26.9 | 78.1, 31.0 |
| 20 | 70.6, 20.1 | 77.7, 35.9 | 88.3, 42.9 | 70.1, 19.8 | 76.7, 34.1 | 86.6, 40.6 |
| 50 | 77.8, 27.2 | 90.6, 63.0 | 107.1, 81.4 | 76.7, 25.8 | 88.5, 57.3 | 104.0, 74.4 |
| 75 |  |  | 124.4, 123.0 |  |  | 118.4, 107.1 |
| 100 | 89.2, 44.6 | left out | left out | 86.6, 40.5 | left out | left out |
| 150 | 103.0, 68.8 | 138.7, 231.6 | 206.3, 335.6 |  | 129.0, 195.0 | 183.7, 279.8 |
| 200 | 120.1, 100.5 | 174.2, 364.1 | 288.0, 531.4 | 112.2, 86.3 | 157.7, 301.8 | 249.0, 440.3 |
| 300 | 165.3, 184.7 | 269.4, 721.6 | 511.3, 1039.1 | 148.9, 154.7 | 234.4, 589.4 | 427.7, 853.9 |
| 500 | left out | left out | left out | left out | left out | left out |

![Delay and far-end slew of CLK to QN, output fall, against length at tt_0p70v_25c, by the reduced model of run 'make datasheet, wire figures at tt_0p70v_25c', points that miss their direct run left out. The wire values are test inputs from tests/cases/wire_tech.lef, not figures of the kit.](plots/DFFHQNx2_ASAP7_75t_R_CLK_QN_fall_tt_0p70v_25c_length.png)

Delay and far-end slew of CLK to QN, output fall, against length at tt_0p70v_25c, by the reduced model of run 'make datasheet, wire figures at tt_0p70v_25c', points that miss their direct run left out. The wire values are test inputs from tests/cases/wire_tech.lef, not figures of the kit.

Left out, with the reduced model's error against the direct coupled run:

- rise, 100 um of M2, in-phase: delay +0.83 %, slew +5.65 %
- rise, 100 um of M2, quiet: delay +0.62 %, slew +16.42 %
- rise, 100 um of M2, out-of-phase: delay +1.96 %, slew +16.65 %
- rise, 100 um of M3, quiet: delay +0.33 %, slew +16.30 %
- rise, 100 um of M3, out-of-phase: delay +1.31 %, slew +15.83 %
- rise, 500 um of M2, in-phase: delay +4.65 %, slew +9.48 %
- rise, 500 um of M2, quiet: delay +5.69 %, slew +6.85 %
- rise, 500 um of M2, out-of-phase: delay +4.26 %, slew +7.85 %
- rise, 500 um of M3, in-phase: delay +4.63 %, slew +10.13 %
- rise, 500 um of M3, quiet: delay +5.89 %, slew +7.69 %
- rise, 500 um of M3, out-of-phase: delay +4.49 %, slew +8.70 %
- fall, 10 um of M2, in-phase: delay -0.28 %, slew -5.01 %
- fall, 100 um of M2, quiet: delay +1.26 %, slew +19.79 %
- fall, 100 um of M2, out-of-phase: delay +3.57 %, slew +15.85 %
- fall, 100 um of M3, quiet: delay +0.95 %, slew +19.85 %
- fall, 100 um of M3, out-of-phase: delay +2.48 %, slew +15.85 %
- fall, 500 um of M2, in-phase: delay +4.86 %, slew +10.63 %
- fall, 500 um of M2, quiet: delay +6.30 %, slew +7.07 %
- fall, 500 um of M2, out-of-phase: delay +3.94 %, slew +6.89 %
- fall, 500 um of M3, in-phase: delay +4.80 %, slew +11.57 %
- fall, 500 um of M3, quiet: delay +6.61 %, slew +8.00 %
- fall, 500 um of M3, out-of-phase: delay +4.26 %, slew +7.41 %

Maximum usable length at a clock period of 1000 ps, where the out-of-phase far-end slew of the slower edge stays at or under 333.3 ps:

| layer | length | reduced slew 1 um either side | direct run at the bound |
|---|---|---|---|
| M2 | left out | passes | misses by +16.28 %, so the length is left out |
| M3 | left out | passes | misses by +16.33 %, so the length is left out |
