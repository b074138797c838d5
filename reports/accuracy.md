# Accuracy of the release libraries

The release run named "make release" wrote libraries of INVx1, DHLx1, DFFHQNx2, DFFLQx4, ICGx2 and DLLx3 at fifteen of the sixteen corners (`reports/scaling.md` names the cells left out at predicted corners; SDFHx1 was not built). `taskset -c 0-3 signoff run signoff/jig-orbit.toml` (signoff 1.6c) on those libraries, on the working tree of the commit that adds this report, ended SIGNOFF OPEN in 8 min 7 s: lock, rebuilt (the committed `lib/jig_orbit_tt_0p63v_25c.lib`) and reference passed, and liberty, logic and arcs failed only on rows of `signoff/pending`. Those rows are the cells not written at a corner and, at every -40 and -55 C corner, the flip-flops, latches and the clock gate, whose runs signoff could not make because its decks find no operating point there. The tables below were printed by `python3 -m jig_orbit.figures.accuracy` and `python3 -m jig_orbit.figures.report` from that run and from the release tables.

## Against signoff's ngspice, per corner

`python3 -m jig_orbit.figures.accuracy build/signoff/jig-orbit/report.json --corners <the fifteen corners>`. Each figure is the worst error of a delay or slew table at signoff's grid point, its point between grid points and any sharp bend, against the farther of signoff's runs. signoff's bound is 5 % or 2 ps, so a figure above 5 % lies on a delay under 40 ps and within 2 ps, and every such item passed. Setup and hold are judged by whether the cell stores at the table value plus 2 ps and is disturbed 30 % short of it. A row "not simulated" names the cells that signoff could not run at that corner.

| corner | arc class | worst against signoff's ngspice | signoff items |
|---|---|---|---|
| tt_0p56v_m55c (an extrapolation of the device models) | DFFLQx4_ASAP7_75t_R | not simulated: signoff's run failed | none |
| tt_0p56v_m40c | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, DHLx1_ASAP7_75t_R, DLLx3_ASAP7_75t_R, ICGx2_ASAP7_75t_R | not simulated: signoff's run failed | none |
| tt_0p56v_m40c | inverter | +1.48 % | 8 compared |
| tt_0p56v_25c | clock to output | +2.91 % | 32 compared |
| tt_0p56v_25c | transparent D to Q | -1.38 % | 16 compared |
| tt_0p56v_25c | clock to gated clock | +2.50 % | 8 compared |
| tt_0p56v_25c | inverter | +0.92 % | 8 compared |
| tt_0p56v_25c | setup | store or lose | 12 passed, 0 failed |
| tt_0p56v_25c | hold | store or lose | 12 passed, 0 failed |
| tt_0p56v_125c | clock to output | +2.09 % | 32 compared |
| tt_0p56v_125c | transparent D to Q | -1.35 % | 16 compared |
| tt_0p56v_125c | clock to gated clock | +4.21 % | 8 compared |
| tt_0p56v_125c | inverter | -1.27 % | 8 compared |
| tt_0p56v_125c | setup | store or lose | 12 passed, 0 failed |
| tt_0p56v_125c | hold | store or lose | 12 passed, 0 failed |
| tt_0p63v_m40c | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, DHLx1_ASAP7_75t_R | not simulated: signoff's run failed | none |
| tt_0p63v_25c | clock to output | -1.53 % | 24 compared |
| tt_0p63v_25c | transparent D to Q | -2.36 % | 16 compared |
| tt_0p63v_25c | clock to gated clock | +3.44 % | 8 compared |
| tt_0p63v_25c | inverter | -2.60 % | 8 compared |
| tt_0p63v_25c | setup | store or lose | 10 passed, 0 failed |
| tt_0p63v_25c | hold | store or lose | 10 passed, 0 failed |
| tt_0p63v_125c | clock to output | -1.40 % | 16 compared |
| tt_0p63v_125c | transparent D to Q | -1.25 % | 16 compared |
| tt_0p63v_125c | inverter | -1.09 % | 8 compared |
| tt_0p63v_125c | setup | store or lose | 4 passed, 0 failed |
| tt_0p63v_125c | hold | store or lose | 4 passed, 0 failed |
| tt_0p70v_m55c (an extrapolation of the device models) | DFFLQx4_ASAP7_75t_R, DHLx1_ASAP7_75t_R, DLLx3_ASAP7_75t_R, ICGx2_ASAP7_75t_R | not simulated: signoff's run failed | none |
| tt_0p70v_m40c | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, DHLx1_ASAP7_75t_R, DLLx3_ASAP7_75t_R, ICGx2_ASAP7_75t_R | not simulated: signoff's run failed | none |
| tt_0p70v_m40c | inverter | +1.27 % | 8 compared |
| tt_0p70v_25c | clock to output | +3.06 % | 32 compared |
| tt_0p70v_25c | transparent D to Q | +3.43 % | 16 compared |
| tt_0p70v_25c | clock to gated clock | +7.06 % | 8 compared |
| tt_0p70v_25c | inverter | -1.09 % | 8 compared |
| tt_0p70v_25c | setup | store or lose | 12 passed, 0 failed |
| tt_0p70v_25c | hold | store or lose | 12 passed, 0 failed |
| tt_0p70v_125c | clock to output | +1.54 % | 32 compared |
| tt_0p70v_125c | transparent D to Q | +2.47 % | 16 compared |
| tt_0p70v_125c | clock to gated clock | +2.52 % | 8 compared |
| tt_0p70v_125c | inverter | -0.63 % | 8 compared |
| tt_0p70v_125c | setup | store or lose | 12 passed, 0 failed |
| tt_0p70v_125c | hold | store or lose | 12 passed, 0 failed |
| tt_0p77v_m55c (an extrapolation of the device models) | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, DLLx3_ASAP7_75t_R, ICGx2_ASAP7_75t_R | not simulated: signoff's run failed | none |
| tt_0p77v_m55c (an extrapolation of the device models) | clock to output | +5.59 % | 8 compared |
| tt_0p77v_m55c (an extrapolation of the device models) | transparent D to Q | +1.13 % | 8 compared |
| tt_0p77v_m55c (an extrapolation of the device models) | inverter | +1.12 % | 8 compared |
| tt_0p77v_m55c (an extrapolation of the device models) | setup | store or lose | 2 passed, 0 failed |
| tt_0p77v_m55c (an extrapolation of the device models) | hold | store or lose | 2 passed, 0 failed |
| tt_0p77v_m40c | DFFHQNx2_ASAP7_75t_R, DFFLQx4_ASAP7_75t_R, ICGx2_ASAP7_75t_R | not simulated: signoff's run failed | none |
| tt_0p77v_m40c | clock to output | +5.49 % | 16 compared |
| tt_0p77v_m40c | transparent D to Q | -1.82 % | 16 compared |
| tt_0p77v_m40c | inverter | +1.17 % | 8 compared |
| tt_0p77v_m40c | setup | store or lose | 4 passed, 0 failed |
| tt_0p77v_m40c | hold | store or lose | 4 passed, 0 failed |
| tt_0p77v_25c | clock to output | +7.07 % | 32 compared |
| tt_0p77v_25c | transparent D to Q | -1.76 % | 16 compared |
| tt_0p77v_25c | clock to gated clock | +4.16 % | 8 compared |
| tt_0p77v_25c | inverter | +1.43 % | 8 compared |
| tt_0p77v_25c | setup | store or lose | 12 passed, 0 failed |
| tt_0p77v_25c | hold | store or lose | 12 passed, 0 failed |
| tt_0p77v_125c | clock to output | +2.66 % | 32 compared |
| tt_0p77v_125c | transparent D to Q | +1.48 % | 16 compared |
| tt_0p77v_125c | clock to gated clock | +4.13 % | 8 compared |
| tt_0p77v_125c | inverter | -0.90 % | 8 compared |
| tt_0p77v_125c | setup | store or lose | 12 passed, 0 failed |
| tt_0p77v_125c | hold | store or lose | 12 passed, 0 failed |

## The typical corner against the kit

`python3 -m jig_orbit.figures.accuracy build/signoff/jig-orbit/report.json build/signoff/jig-orbit/models/reference.tt_0p70v_25c.csv tt_0p70v_25c`. Errors against the kit are those of every table entry that the kit also has (delays and slews in %, setup and hold in ps, own value less the kit's). signoff's median against the kit was 3.41 % for delays and slews (limit 25 %, over 1,984 entries, DFFHQNx2 furthest at 3.99 %) and 11.7 % for setup and hold, which it reports without a limit.

| arc class | kit median | kit worst | worst against signoff's ngspice | signoff items |
|---|---|---|---|---|
| clock to output | +3.89 % | +13.02 % | +3.06 % | 32 compared |
| transparent D to Q | +2.91 % | +14.11 % | +3.43 % | 16 compared |
| clock to gated clock | +2.71 % | +16.72 % | +7.06 % | 8 compared |
| inverter | +0.46 % | +23.35 % | -1.09 % | 8 compared |
| setup | -0.03 ps | +14.21 ps | not a number: signoff judges store or lose | 12 passed, 0 failed |
| hold | -4.01 ps | -47.27 ps | not a number: signoff judges store or lose | 12 passed, 0 failed |

## Grid check at the direct corners

Where signoff's runs fail, the project's own checks stand in. Every table point of a direct corner is a direct run, and the grid check runs every table cell centre and every midpoint of a setup and hold table, growing the index until linear interpolation holds within 2 % (delays and slews) or 2 ps (setup and hold). `python3 -m jig_orbit.figures.report --grid build/release/tables/<direct corner>/<cell>.json ...` gives the last check of each table. A table extended afterwards by rows that another corner needed keeps those rows unchecked at that corner.

| corner | cell | delay tables: worst centre miss of the last check | setup and hold: points of the last check, missed |
|---|---|---|---|
| tt_0p56v_m40c | DFFHQNx2_ASAP7_75t_R | 1.04 % | 76, 0 |
| tt_0p56v_m40c | DFFLQx4_ASAP7_75t_R | 0.83 % | 99, 0 |
| tt_0p56v_m40c | DHLx1_ASAP7_75t_R | 1.00 % | 141, 0 |
| tt_0p56v_m40c | DLLx3_ASAP7_75t_R | 1.10 % | 264, 0 |
| tt_0p56v_m40c | ICGx2_ASAP7_75t_R | 1.57 % | 334, 0 |
| tt_0p56v_m40c | INVx1_ASAP7_75t_R | 1.20 % | none |
| tt_0p56v_25c | DFFHQNx2_ASAP7_75t_R | 0.97 % | 112, 0 |
| tt_0p56v_25c | DFFLQx4_ASAP7_75t_R | 0.87 % | 99, 0 |
| tt_0p56v_25c | DHLx1_ASAP7_75t_R | 1.28 % | 141, 0 |
| tt_0p56v_25c | DLLx3_ASAP7_75t_R | 1.40 % | 264, 0 |
| tt_0p56v_25c | ICGx2_ASAP7_75t_R | 1.57 % | 366, 0 |
| tt_0p56v_25c | INVx1_ASAP7_75t_R | 1.21 % | none |
| tt_0p56v_125c | DFFHQNx2_ASAP7_75t_R | 1.00 % | 112, 0 |
| tt_0p56v_125c | DFFLQx4_ASAP7_75t_R | 0.97 % | 99, 0 |
| tt_0p56v_125c | DHLx1_ASAP7_75t_R | 1.38 % | 141, 0 |
| tt_0p56v_125c | DLLx3_ASAP7_75t_R | 1.32 % | 264, 0 |
| tt_0p56v_125c | ICGx2_ASAP7_75t_R | 1.61 % | 366, 0 |
| tt_0p56v_125c | INVx1_ASAP7_75t_R | 1.15 % | none |
| tt_0p70v_m40c | DFFHQNx2_ASAP7_75t_R | 1.04 % | 112, 0 |
| tt_0p70v_m40c | DFFLQx4_ASAP7_75t_R | 1.70 % | 99, 0 |
| tt_0p70v_m40c | DHLx1_ASAP7_75t_R | 1.51 % | 141, 0 |
| tt_0p70v_m40c | DLLx3_ASAP7_75t_R | 1.87 % | 264, 0 |
| tt_0p70v_m40c | ICGx2_ASAP7_75t_R | 1.86 % | 366, 0 |
| tt_0p70v_m40c | INVx1_ASAP7_75t_R | 1.14 % | none |
| tt_0p70v_25c | DFFHQNx2_ASAP7_75t_R | 1.02 % | 112, 0 |
| tt_0p70v_25c | DFFLQx4_ASAP7_75t_R | 1.43 % | 99, 0 |
| tt_0p70v_25c | DHLx1_ASAP7_75t_R | 1.41 % | 141, 0 |
| tt_0p70v_25c | DLLx3_ASAP7_75t_R | 1.37 % | 264, 0 |
| tt_0p70v_25c | ICGx2_ASAP7_75t_R | 1.74 % | 366, 0 |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 1.65 % | none |
| tt_0p70v_125c | DFFHQNx2_ASAP7_75t_R | 0.98 % | 112, 0 |
| tt_0p70v_125c | DFFLQx4_ASAP7_75t_R | 1.15 % | 99, 0 |
| tt_0p70v_125c | DHLx1_ASAP7_75t_R | 1.25 % | 141, 0 |
| tt_0p70v_125c | DLLx3_ASAP7_75t_R | 1.44 % | 264, 0 |
| tt_0p70v_125c | ICGx2_ASAP7_75t_R | 1.62 % | 366, 0 |
| tt_0p70v_125c | INVx1_ASAP7_75t_R | 1.09 % | none |
| tt_0p77v_m40c | DFFHQNx2_ASAP7_75t_R | 1.13 % | 112, 0 |
| tt_0p77v_m40c | DFFLQx4_ASAP7_75t_R | 1.82 % | 99, 0 |
| tt_0p77v_m40c | DHLx1_ASAP7_75t_R | 1.47 % | 141, 0 |
| tt_0p77v_m40c | DLLx3_ASAP7_75t_R | 1.63 % | 264, 0 |
| tt_0p77v_m40c | ICGx2_ASAP7_75t_R | 1.99 % | 366, 0 |
| tt_0p77v_m40c | INVx1_ASAP7_75t_R | 1.60 % | none |
| tt_0p77v_25c | DFFHQNx2_ASAP7_75t_R | 1.01 % | 112, 0 |
| tt_0p77v_25c | DFFLQx4_ASAP7_75t_R | 1.48 % | 99, 0 |
| tt_0p77v_25c | DHLx1_ASAP7_75t_R | 1.36 % | 141, 0 |
| tt_0p77v_25c | DLLx3_ASAP7_75t_R | 1.92 % | 264, 0 |
| tt_0p77v_25c | ICGx2_ASAP7_75t_R | 1.70 % | 366, 0 |
| tt_0p77v_25c | INVx1_ASAP7_75t_R | 1.63 % | none |
| tt_0p77v_125c | DFFHQNx2_ASAP7_75t_R | 0.97 % | 112, 0 |
| tt_0p77v_125c | DFFLQx4_ASAP7_75t_R | 1.83 % | 99, 0 |
| tt_0p77v_125c | DHLx1_ASAP7_75t_R | 1.31 % | 141, 0 |
| tt_0p77v_125c | DLLx3_ASAP7_75t_R | 1.23 % | 264, 0 |
| tt_0p77v_125c | ICGx2_ASAP7_75t_R | 1.52 % | 366, 0 |
| tt_0p77v_125c | INVx1_ASAP7_75t_R | 1.68 % | none |

## The committed typical-corner library

The committed `lib/jig_orbit_tt_0p70v_25c.lib` of all seven cells (release index, run named "jig_orbit.tables.budget corner tt_0p70v_25c", on the commit "Scan flop checks: D and SI searched with the other data pin low and high, the larger kept") was judged by signoff 1.6c on a copy of `signoff/jig-orbit.toml` cut to this corner, with the same limits, cells, start entries and Verilog views written from the same run. It passed the liberty (32 items), reference and arcs (124 items) checks. The logic check passed 13 of 14 items and failed the ICGx2 view's GCLK, which stands in `signoff/pending`. The table below was printed by `python3 -m jig_orbit.figures.accuracy REPORT REFERENCE tt_0p70v_25c` from that run's `report.json` and `models/reference.tt_0p70v_25c.csv`.

Errors against the kit are those of every table entry that the kit also has (delays and slews in %, setup and hold in ps, own value less the kit's). Errors against ngspice are those of signoff's own runs at one grid point, one point between grid points and any sharp bend of each table, taking the farther of signoff's runs. Setup and hold are not a number in signoff's report: at one point of each table the cell must store at the limit plus 2 ps and be disturbed 30 % short of it.

| arc class | kit median | kit worst | worst against signoff's ngspice | signoff items |
|---|---|---|---|---|
| clock to output | +3.94 % | +13.02 % | +3.15 % | 40 compared |
| transparent D to Q | +2.91 % | +14.11 % | +3.79 % | 16 compared |
| clock to gated clock | +2.70 % | +16.72 % | +3.10 % | 8 compared |
| inverter | +0.46 % | +23.35 % | -1.09 % | 8 compared |
| setup | -0.99 ps | +14.18 ps | not a number: signoff judges store or lose | 18 passed, 0 failed |
| hold | -2.50 ps | -47.46 ps | not a number: signoff judges store or lose | 18 passed, 0 failed |

The signoff median against the kit was 3.55 % for delays and slews (limit 25 %, over 2084 entries, SDFHx1 furthest at 4.12 %) and 14.8 % for setup and hold, which signoff reports without a limit. The kit's constraints come from another definition of setup and hold, so the worst constraint differences (+14.18 ps on ICGx2 ENA setup, -47.46 ps on ICGx2 SE hold) compare two criteria rather than two simulations. The project's own criterion is checked against a second simulation in `tests/test_constraints.py` and between index points by the constraint grid check.
