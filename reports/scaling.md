# Voltage-temperature scaling on the CI sample

The CI sample (DFFHQNx2 and INVx1, delay index of the release, constraint index 5 and 80 ps before refinement) was characterised directly at six corners (0.56, 0.70 and 0.77 V at 25 and 125 C) by one `python3 -m jig_orbit.tables.corners` command per cell. The indices were refined at the two extreme fit corners (tt_0p56v_25c and tt_0p77v_125c), joined, and every other fit corner was built once on the joined indices with its own grid checks; a check that missed there would have grown the joined index and extended the corners already built by the new rows and columns only. The scaling model was fitted per table entry on those six corners and wrote tt_0p63v_125c (`jig_orbit.model.predict`). Direct runs at a fixed sample of grid points of tt_0p63v_125c (first, middle and last index points, and for setup and hold the first and last; the middle point of setup and hold was added with the release) were compared with the predicted tables (`jig_orbit.model.heldout`). The bounds are 3 % or 2 ps for delays and slews, 2 ps for setup and hold and 3 % for pin capacitance, at the sample points and at every fit corner.

The tables below were printed by `python3 -m jig_orbit.figures.report --predicted build/sample/tables/tt_0p63v_125c/*.json --heldout build/sample/heldout/tt_0p63v_125c/*.json` after `taskset -c 0-7 make sample JOBS=8 RUN="make sample"` (run named "make sample", with the cache of earlier builds, whose entries are keyed on every input of a run) on the commit "Manual: the short-lead error is 2.1 %", whose method is that of "Delay lead four times the window guess, by load alone". With six corners and five coefficients each entry has one degree of freedom left, so the residuals at the fit corners are small by construction and the held-out runs carry the weight.

| cell | predicted corner | fit corner | worst delay or slew residual, relative (absolute) | worst constraint residual | worst capacitance residual |
|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | tt_0p63v_125c | tt_0p56v_25c | 0.13 % (0.41 ps) | 0.06 ps | 0.02 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p63v_125c | tt_0p56v_125c | 0.13 % (0.43 ps) | 0.06 ps | 0.02 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p63v_125c | tt_0p70v_25c | 0.43 % (0.93 ps) | 0.19 ps | 0.06 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p63v_125c | tt_0p70v_125c | 0.43 % (1.05 ps) | 0.19 ps | 0.06 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p63v_125c | tt_0p77v_25c | 0.30 % (0.58 ps) | 0.13 ps | 0.04 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p63v_125c | tt_0p77v_125c | 0.30 % (0.66 ps) | 0.13 ps | 0.04 % |
| INVx1_ASAP7_75t_R | tt_0p63v_125c | tt_0p56v_25c | 0.31 % (0.88 ps) | 0.00 ps | 0.01 % |
| INVx1_ASAP7_75t_R | tt_0p63v_125c | tt_0p56v_125c | 0.31 % (0.95 ps) | 0.00 ps | 0.01 % |
| INVx1_ASAP7_75t_R | tt_0p63v_125c | tt_0p70v_25c | 1.02 % (2.10 ps) | 0.00 ps | 0.05 % |
| INVx1_ASAP7_75t_R | tt_0p63v_125c | tt_0p70v_125c | 1.04 % (2.37 ps) | 0.00 ps | 0.05 % |
| INVx1_ASAP7_75t_R | tt_0p63v_125c | tt_0p77v_25c | 0.72 % (1.34 ps) | 0.00 ps | 0.04 % |
| INVx1_ASAP7_75t_R | tt_0p63v_125c | tt_0p77v_125c | 0.72 % (1.52 ps) | 0.00 ps | 0.04 % |

| cell | corner | delays and slews run | worst | constraints run | worst | capacitances compared | worst |
|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | tt_0p63v_125c | 12 | -0.53 % (rise_transition of CLK to QN, 320 ps, 46.08 fF) | 8 | +0.34 ps (fall_constraint of D hold_rising, 80 and 80 ps) | 12 | -0.92 % (rise_capacitance_range least of D) |
| INVx1_ASAP7_75t_R | tt_0p63v_125c | 12 | -0.56 % (rise_transition of A to Y, 5 ps, 0.72 fF) | 0 | none | 6 | +0.69 % (rise_capacitance of A) |

`signoff run signoff/sample.toml` (signoff 1.6c) on that build passed tt_0p63v_125c in its liberty, logic and arcs checks, and its planted fault `b0_sign` (tests/faults/b0_sign.patch, the temperature coefficient written with its sign flipped) was caught by the arcs check: CLK to QN fall of DFFHQNx2 at 5 ps and 1.44 fF came out 70.23 ps against 76.21 ps in ngspice (-7.8 %, 3.81 ps allowed).

# Voltage-temperature scaling at the release

The release run named "make release" built INVx1, DHLx1, DFFHQNx2, DFFLQx4, ICGx2 and DLLx3 at the nine direct corners (one `python3 -m jig_orbit.tables.corners --profile release` command per cell, resumed from the cache where a run had been stopped) and judged each cell at the seven predicted corners with `python3 -m jig_orbit.model.judge` (`make release-libs RELEASE_CELLS="..." RUN="make release"`, on the working tree of the commit that adds this section). SDFHx1 was left out: its direct corners were still running when the release was assembled, and its run later stopped at tt_0p70v_m40c, where ngspice aborted the settling run of an SE hold trial with a time step too small (`own:model:sdfhx1_release`). The model is the five-term model of every entry, with the curvature terms dT^2, u^2 dT and u dT^2 added only at an entry that the five terms miss at a fit corner (jig-orbit reference manual, Corners and the scaling model). Such entries were 5 of 528 in INVx1, 9 of 514 in DHLx1, 2 of 296 in DFFHQNx2, 7 of 346 in DFFLQx4, 53 of 880 in ICGx2 (counted per side state) and 13 of 660 in DLLx3. The model form was chosen in a study on INVx1, DHLx1 and DFFHQNx2 that used the direct runs at the held-out points of those three cells, so for them those points are not unseen. DFFLQx4, ICGx2 and DLLx3 played no part in it.

The tables below were printed by `python3 -m jig_orbit.figures.report --verdicts build/release/verdict/*/*.json`. The first gives the worst residual of each kind at every fit corner, which every predicted corner of a cell shares. The second gives each cell at each predicted corner, written into that corner's library or left out, with the stage that decided it and its worst errors at the held-out sample (for INVx1, DHLx1 and DFFHQNx2 these points informed the choice of model form, as said above). The held-out sample is the first, middle and last point of every table, and in each table with a wider fit the entry where the two models differ most.

| cell | fit corner | worst delay or slew residual, relative (absolute) | worst constraint residual | worst capacitance residual |
|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | tt_0p56v_m40c | 0.85 % (1.65 ps) | 1.44 ps | 0.18 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p56v_25c | 1.45 % (3.81 ps) | 1.94 ps | 0.30 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p56v_125c | 0.77 % (2.41 ps) | 0.56 ps | 0.12 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_m40c | 1.53 % (2.95 ps) | 1.92 ps | 0.23 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_25c | 1.29 % (2.58 ps) | 1.27 ps | 0.24 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_125c | 0.50 % (0.77 ps) | 1.49 ps | 0.08 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p77v_m40c | 0.47 % (0.63 ps) | 0.88 ps | 0.10 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p77v_25c | 1.33 % (2.53 ps) | 1.58 ps | 0.18 % |
| DFFHQNx2_ASAP7_75t_R | tt_0p77v_125c | 1.08 % (2.36 ps) | 1.74 ps | 0.14 % |
| DFFLQx4_ASAP7_75t_R | tt_0p56v_m40c | 1.26 % (2.20 ps) | 1.39 ps | 0.17 % |
| DFFLQx4_ASAP7_75t_R | tt_0p56v_25c | 1.97 % (3.84 ps) | 1.82 ps | 0.29 % |
| DFFLQx4_ASAP7_75t_R | tt_0p56v_125c | 0.99 % (2.39 ps) | 0.52 ps | 0.15 % |
| DFFLQx4_ASAP7_75t_R | tt_0p70v_m40c | 1.73 % (2.91 ps) | 0.81 ps | 0.56 % |
| DFFLQx4_ASAP7_75t_R | tt_0p70v_25c | 2.14 % (2.53 ps) | 1.49 ps | 0.30 % |
| DFFLQx4_ASAP7_75t_R | tt_0p70v_125c | 1.28 % (0.77 ps) | 1.94 ps | 0.26 % |
| DFFLQx4_ASAP7_75t_R | tt_0p77v_m40c | 1.35 % (0.62 ps) | 1.29 ps | 0.18 % |
| DFFLQx4_ASAP7_75t_R | tt_0p77v_25c | 2.01 % (2.48 ps) | 0.80 ps | 0.29 % |
| DFFLQx4_ASAP7_75t_R | tt_0p77v_125c | 1.16 % (2.33 ps) | 0.93 ps | 0.38 % |
| DHLx1_ASAP7_75t_R | tt_0p56v_m40c | 1.20 % (2.91 ps) | 1.44 ps | 0.17 % |
| DHLx1_ASAP7_75t_R | tt_0p56v_25c | 1.48 % (7.51 ps) | 1.84 ps | 0.29 % |
| DHLx1_ASAP7_75t_R | tt_0p56v_125c | 0.76 % (4.76 ps) | 0.60 ps | 0.12 % |
| DHLx1_ASAP7_75t_R | tt_0p70v_m40c | 1.72 % (5.80 ps) | 0.99 ps | 0.21 % |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | 1.36 % (5.10 ps) | 1.41 ps | 0.24 % |
| DHLx1_ASAP7_75t_R | tt_0p70v_125c | 1.31 % (1.49 ps) | 1.78 ps | 0.08 % |
| DHLx1_ASAP7_75t_R | tt_0p77v_m40c | 0.72 % (0.90 ps) | 1.14 ps | 0.10 % |
| DHLx1_ASAP7_75t_R | tt_0p77v_25c | 1.58 % (5.03 ps) | 0.92 ps | 0.18 % |
| DHLx1_ASAP7_75t_R | tt_0p77v_125c | 1.25 % (4.68 ps) | 0.89 ps | 0.15 % |
| DLLx3_ASAP7_75t_R | tt_0p56v_m40c | 1.15 % (1.95 ps) | 1.45 ps | 0.13 % |
| DLLx3_ASAP7_75t_R | tt_0p56v_25c | 1.40 % (5.03 ps) | 1.99 ps | 0.30 % |
| DLLx3_ASAP7_75t_R | tt_0p56v_125c | 0.75 % (3.19 ps) | 0.63 ps | 0.16 % |
| DLLx3_ASAP7_75t_R | tt_0p70v_m40c | 1.79 % (3.89 ps) | 0.86 ps | 0.28 % |
| DLLx3_ASAP7_75t_R | tt_0p70v_25c | 1.60 % (3.40 ps) | 1.12 ps | 0.22 % |
| DLLx3_ASAP7_75t_R | tt_0p70v_125c | 1.29 % (1.03 ps) | 1.18 ps | 0.07 % |
| DLLx3_ASAP7_75t_R | tt_0p77v_m40c | 0.93 % (0.69 ps) | 0.89 ps | 0.16 % |
| DLLx3_ASAP7_75t_R | tt_0p77v_25c | 1.50 % (3.34 ps) | 0.78 ps | 0.18 % |
| DLLx3_ASAP7_75t_R | tt_0p77v_125c | 1.19 % (3.13 ps) | 0.67 ps | 0.14 % |
| ICGx2_ASAP7_75t_R | tt_0p56v_m40c | 2.71 % (1.48 ps) | 1.28 ps | 0.26 % |
| ICGx2_ASAP7_75t_R | tt_0p56v_25c | 3.13 % (3.77 ps) | 1.94 ps | 0.26 % |
| ICGx2_ASAP7_75t_R | tt_0p56v_125c | 0.95 % (2.39 ps) | 0.88 ps | 0.19 % |
| ICGx2_ASAP7_75t_R | tt_0p70v_m40c | 2.83 % (2.92 ps) | 1.42 ps | 0.68 % |
| ICGx2_ASAP7_75t_R | tt_0p70v_25c | 1.80 % (2.56 ps) | 1.24 ps | 0.52 % |
| ICGx2_ASAP7_75t_R | tt_0p70v_125c | 2.77 % (0.77 ps) | 1.92 ps | 0.37 % |
| ICGx2_ASAP7_75t_R | tt_0p77v_m40c | 1.56 % (0.43 ps) | 1.09 ps | 0.53 % |
| ICGx2_ASAP7_75t_R | tt_0p77v_25c | 2.05 % (2.51 ps) | 0.80 ps | 0.44 % |
| ICGx2_ASAP7_75t_R | tt_0p77v_125c | 2.37 % (2.35 ps) | 1.30 ps | 0.30 % |
| INVx1_ASAP7_75t_R | tt_0p56v_m40c | 2.51 % (2.91 ps) | 0.00 ps | 0.05 % |
| INVx1_ASAP7_75t_R | tt_0p56v_25c | 3.01 % (7.52 ps) | 0.00 ps | 0.11 % |
| INVx1_ASAP7_75t_R | tt_0p56v_125c | 0.80 % (4.85 ps) | 0.00 ps | 0.07 % |
| INVx1_ASAP7_75t_R | tt_0p70v_m40c | 2.42 % (6.03 ps) | 0.00 ps | 0.14 % |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 1.52 % (5.10 ps) | 0.00 ps | 0.11 % |
| INVx1_ASAP7_75t_R | tt_0p70v_125c | 2.28 % (2.25 ps) | 0.00 ps | 0.05 % |
| INVx1_ASAP7_75t_R | tt_0p77v_m40c | 1.06 % (0.87 ps) | 0.00 ps | 0.02 % |
| INVx1_ASAP7_75t_R | tt_0p77v_25c | 1.66 % (5.03 ps) | 0.00 ps | 0.11 % |
| INVx1_ASAP7_75t_R | tt_0p77v_125c | 1.74 % (4.90 ps) | 0.00 ps | 0.10 % |

| cell | predicted corner | written | stage | measured |
|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | tt_0p56v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | 1 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +1.90 % (cell_fall of CLK to QN at 5 ps, 2.88 fF); worst constraint -2.68 ps (rise_constraint of D hold_rising at data 113.1 ps, clock 320 ps); worst capacitance -0.39 % (rise_capacitance_range least of D) |
| DFFLQx4_ASAP7_75t_R | tt_0p56v_m55c (-55 C: an extrapolation of the device models) | yes | held-out runs | every held-out point within its bound: worst delay or slew +2.28 % (rise_transition of CLK to Q at 5 ps, 0.72 fF); worst constraint -0.83 ps (fall_constraint of D hold_falling at data 320 ps, clock 113.1 ps); worst capacitance -0.38 % (rise_capacitance_range least of D) |
| DHLx1_ASAP7_75t_R | tt_0p56v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | a direct run of the held-out sample failed, so the predicted tables cannot be checked: edge/DHLx1_ASAP7_75t_R/tt_0p56v_m55c/CLK-Q/0/rise, point slew 10 ps, load 46.08 fF: the transient was aborted: stderr doAnalyses: TRAN:  Timestep too small; time = 8.69687e-10, timestep = 7.8125e-25: trouble with node "xdut.n_m0_g" | stderr tran simulation(s) aborted |
| DLLx3_ASAP7_75t_R | tt_0p56v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | 1 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +2.31 % (cell_fall of D to Q at 320 ps, 0.72 fF); worst constraint +2.01 ps (rise_constraint of D setup_rising at data 320 ps, clock 320 ps); worst capacitance -0.33 % (rise_capacitance of D) |
| ICGx2_ASAP7_75t_R | tt_0p56v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | 2 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +4.66 % (fall_transition of CLK to GCLK at 320 ps, 0.72 fF); worst constraint +4.75 ps (fall_constraint of SE setup_rising at data 320 ps, clock 320 ps); worst capacitance -0.47 % (rise_capacitance_range least of SE) |
| INVx1_ASAP7_75t_R | tt_0p56v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | 1 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +4.66 % (rise_transition of A to Y at 160 ps, 0.72 fF); worst capacitance -0.13 % (fall_capacitance of A) |
| DFFHQNx2_ASAP7_75t_R | tt_0p63v_125c | no | held-out runs | 1 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +0.69 % (rise_transition of CLK to QN at 320 ps, 0.72 fF); worst constraint +2.11 ps (fall_constraint of D hold_rising at data 320 ps, clock 5 ps); worst capacitance -1.00 % (rise_capacitance_range least of D) |
| DFFLQx4_ASAP7_75t_R | tt_0p63v_125c | no | held-out runs | 1 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +1.10 % (fall_transition of CLK to Q at 30 ps, 0.72 fF); worst constraint -2.03 ps (fall_constraint of D setup_falling at data 320 ps, clock 113.1 ps); worst capacitance -1.01 % (rise_capacitance_range least of D) |
| DHLx1_ASAP7_75t_R | tt_0p63v_125c | yes | held-out runs | every held-out point within its bound: worst delay or slew +1.36 % (fall_transition of D to Q at 320 ps, 0.72 fF); worst constraint +1.86 ps (fall_constraint of D hold_falling at data 320 ps, clock 113.1 ps); worst capacitance -1.02 % (rise_capacitance of D) |
| DLLx3_ASAP7_75t_R | tt_0p63v_125c | yes | held-out runs | every held-out point within its bound: worst delay or slew +1.38 % (rise_transition of D to Q at 320 ps, 0.72 fF); worst constraint -1.25 ps (rise_constraint of D setup_rising at data 113.1 ps, clock 320 ps); worst capacitance -0.90 % (fall_capacitance of D) |
| ICGx2_ASAP7_75t_R | tt_0p63v_125c | no | held-out runs | 2 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +2.61 % (fall_transition of CLK to GCLK at 320 ps, 0.72 fF); worst constraint -2.02 ps (rise_constraint of ENA setup_rising at data 320 ps, clock 320 ps); worst capacitance +0.81 % (rise_capacitance of CLK) |
| INVx1_ASAP7_75t_R | tt_0p63v_125c | yes | held-out runs | every held-out point within its bound: worst delay or slew +2.64 % (rise_transition of A to Y at 120 ps, 0.72 fF); worst capacitance +0.70 % (rise_capacitance of A) |
| DFFHQNx2_ASAP7_75t_R | tt_0p63v_25c | yes | held-out runs | every held-out point within its bound: worst delay or slew -1.18 % (rise_transition of CLK to QN at 5 ps, 0.72 fF); worst constraint +1.43 ps (rise_constraint of D setup_rising at data 320 ps, clock 113.1 ps); worst capacitance -1.04 % (rise_capacitance_range least of D) |
| DFFLQx4_ASAP7_75t_R | tt_0p63v_25c | no | held-out runs | 1 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew -2.37 % (rise_transition of CLK to Q at 160 ps, 0.72 fF); worst constraint +2.43 ps (fall_constraint of D setup_falling at data 320 ps, clock 113.1 ps); worst capacitance -1.06 % (rise_capacitance_range least of D) |
| DHLx1_ASAP7_75t_R | tt_0p63v_25c | yes | held-out runs | every held-out point within its bound: worst delay or slew -1.08 % (cell_rise of D to Q at 5 ps, 46.08 fF); worst constraint -1.09 ps (fall_constraint of D hold_falling at data 320 ps, clock 320 ps); worst capacitance -1.07 % (rise_capacitance of D) |
| DLLx3_ASAP7_75t_R | tt_0p63v_25c | yes | held-out runs | every held-out point within its bound: worst delay or slew -1.87 % (rise_transition of D to Q at 320 ps, 0.72 fF); worst constraint +0.90 ps (fall_constraint of D hold_rising at data 113.1 ps, clock 320 ps); worst capacitance -0.99 % (rise_capacitance of D) |
| ICGx2_ASAP7_75t_R | tt_0p63v_25c | yes | held-out runs | every held-out point within its bound: worst delay or slew -3.00 % (fall_transition of CLK to GCLK at 320 ps, 0.765 fF); worst constraint +1.53 ps (rise_constraint of ENA setup_rising at data 320 ps, clock 320 ps); worst capacitance -1.00 % (fall_capacitance_range least of ENA) |
| INVx1_ASAP7_75t_R | tt_0p63v_25c | yes | held-out runs | every held-out point within its bound: worst delay or slew -1.47 % (fall_transition of A to Y at 240 ps, 0.72 fF); worst capacitance +0.71 % (fall_capacitance of A) |
| DFFHQNx2_ASAP7_75t_R | tt_0p63v_m40c | yes | held-out runs | every held-out point within its bound: worst delay or slew +2.18 % (rise_transition of CLK to QN at 320 ps, 46.08 fF); worst constraint -1.15 ps (fall_constraint of D hold_rising at data 320 ps, clock 5 ps); worst capacitance -1.54 % (rise_capacitance_range least of D) |
| DFFLQx4_ASAP7_75t_R | tt_0p63v_m40c | yes | held-out runs | every held-out point within its bound: worst delay or slew +2.40 % (fall_transition of CLK to Q at 30 ps, 0.72 fF); worst constraint +1.23 ps (fall_constraint of D hold_falling at data 320 ps, clock 113.1 ps); worst capacitance -1.58 % (rise_capacitance_range least of D) |
| DHLx1_ASAP7_75t_R | tt_0p63v_m40c | yes | held-out runs | every held-out point within its bound: worst delay or slew +3.24 % (rise_transition of D to Q at 40 ps, 0.72 fF); worst constraint +0.93 ps (fall_constraint of D setup_falling at data 5 ps, clock 320 ps); worst capacitance -1.59 % (rise_capacitance of D) |
| DLLx3_ASAP7_75t_R | tt_0p63v_m40c | no | held-out runs | 1 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +2.88 % (fall_transition of D to Q at 80 ps, 1.44 fF); worst constraint +4.42 ps (rise_constraint of D setup_rising at data 40 ps, clock 320 ps); worst capacitance -1.54 % (rise_capacitance of D) |
| ICGx2_ASAP7_75t_R | tt_0p63v_m40c | no | held-out runs | 2 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +3.46 % (rise_transition of CLK to GCLK at 25 ps, 0.72 fF); worst constraint +2.82 ps (fall_constraint of SE hold_rising at data 320 ps, clock 320 ps); worst capacitance -0.97 % (rise_capacitance_range least of SE) |
| INVx1_ASAP7_75t_R | tt_0p63v_m40c | no | held-out runs | 2 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew -4.27 % (fall_transition of A to Y at 320 ps, 0.72 fF); worst capacitance +0.60 % (fall_capacitance of A) |
| DFFHQNx2_ASAP7_75t_R | tt_0p63v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | 10 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +3.46 % (rise_transition of CLK to QN at 5 ps, 46.08 fF); worst constraint -1.09 ps (fall_constraint of D setup_rising at data 320 ps, clock 320 ps); worst capacitance -1.75 % (rise_capacitance_range least of D) |
| DFFLQx4_ASAP7_75t_R | tt_0p63v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | 9 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +4.54 % (rise_transition of CLK to Q at 320 ps, 0.72 fF); worst constraint +2.05 ps (fall_constraint of D setup_falling at data 40 ps, clock 320 ps); worst capacitance -1.78 % (rise_capacitance_range least of D) |
| DHLx1_ASAP7_75t_R | tt_0p63v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | 9 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +3.66 % (cell_rise of D to Q at 5 ps, 46.08 fF); worst constraint +2.66 ps (fall_constraint of D setup_falling at data 190.2 ps, clock 320 ps); worst capacitance -1.80 % (rise_capacitance of D) |
| DLLx3_ASAP7_75t_R | tt_0p63v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | 11 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +3.58 % (cell_rise of CLK to Q at 5 ps, 92.16 fF); worst constraint +2.70 ps (rise_constraint of D setup_rising at data 146.7 ps, clock 320 ps); worst capacitance -1.75 % (rise_capacitance of D) |
| ICGx2_ASAP7_75t_R | tt_0p63v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | 8 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +3.83 % (rise_transition of CLK to GCLK at 30 ps, 1.08 fF); worst constraint +2.82 ps (fall_constraint of SE hold_rising at data 320 ps, clock 320 ps); worst capacitance -0.94 % (fall_capacitance_range least of ENA) |
| INVx1_ASAP7_75t_R | tt_0p63v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | 4 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +4.35 % (rise_transition of A to Y at 10 ps, 0.72 fF); worst capacitance +0.53 % (fall_capacitance of A) |
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | 1 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew +2.65 % (rise_transition of CLK to QN at 320 ps, 46.08 fF); worst constraint -2.14 ps (fall_constraint of D hold_rising at data 320 ps, clock 5 ps); worst capacitance -0.40 % (fall_capacitance of D) |
| DFFLQx4_ASAP7_75t_R | tt_0p70v_m55c (-55 C: an extrapolation of the device models) | yes | held-out runs | every held-out point within its bound: worst delay or slew +2.87 % (cell_rise of CLK to Q at 5 ps, 92.16 fF); worst constraint -1.20 ps (rise_constraint of D hold_falling at data 320 ps, clock 40 ps); worst capacitance -0.64 % (rise_capacitance of CLK) |
| DHLx1_ASAP7_75t_R | tt_0p70v_m55c (-55 C: an extrapolation of the device models) | yes | held-out runs | every held-out point within its bound: worst delay or slew +2.98 % (cell_rise of D to Q at 5 ps, 46.08 fF); worst constraint +1.91 ps (fall_constraint of D setup_falling at data 40 ps, clock 320 ps); worst capacitance -0.36 % (rise_capacitance of D) |
| DLLx3_ASAP7_75t_R | tt_0p70v_m55c (-55 C: an extrapolation of the device models) | yes | held-out runs | every held-out point within its bound: worst delay or slew +2.86 % (cell_rise of CLK to Q at 5 ps, 92.16 fF); worst constraint +1.03 ps (rise_constraint of D setup_rising at data 40 ps, clock 320 ps); worst capacitance -0.50 % (rise_capacitance of D) |
| ICGx2_ASAP7_75t_R | tt_0p70v_m55c (-55 C: an extrapolation of the device models) | yes | held-out runs | every held-out point within its bound: worst delay or slew -3.10 % (fall_transition of CLK to GCLK at 320 ps, 0.72 fF); worst constraint -1.56 ps (rise_constraint of ENA hold_rising at data 320 ps, clock 320 ps); worst capacitance +0.46 % (fall_capacitance_range least of ENA) |
| INVx1_ASAP7_75t_R | tt_0p70v_m55c (-55 C: an extrapolation of the device models) | no | held-out runs | 1 of the held-out points miss 3 % or 2 ps (delays and slews), 2 ps (constraints) or 3 % (capacitances): worst delay or slew -3.60 % (fall_transition of A to Y at 320 ps, 0.72 fF); worst capacitance -0.24 % (fall_capacitance of A) |
| DFFHQNx2_ASAP7_75t_R | tt_0p77v_m55c (-55 C: an extrapolation of the device models) | yes | held-out runs | every held-out point within its bound: worst delay or slew +1.14 % (cell_fall of CLK to QN at 5 ps, 5.76 fF); worst constraint -1.43 ps (rise_constraint of D setup_rising at data 320 ps, clock 113.1 ps); worst capacitance -0.25 % (rise_capacitance_range least of D) |
| DFFLQx4_ASAP7_75t_R | tt_0p77v_m55c (-55 C: an extrapolation of the device models) | yes | held-out runs | every held-out point within its bound: worst delay or slew +3.46 % (rise_transition of CLK to Q at 40 ps, 0.72 fF); worst constraint -1.83 ps (fall_constraint of D setup_falling at data 320 ps, clock 113.1 ps); worst capacitance +0.57 % (rise_capacitance of D) |
| DHLx1_ASAP7_75t_R | tt_0p77v_m55c (-55 C: an extrapolation of the device models) | yes | held-out runs | every held-out point within its bound: worst delay or slew +1.30 % (cell_rise of D to Q at 5 ps, 46.08 fF); worst constraint +1.43 ps (fall_constraint of D hold_falling at data 320 ps, clock 113.1 ps); worst capacitance -0.25 % (rise_capacitance of D) |
| DLLx3_ASAP7_75t_R | tt_0p77v_m55c (-55 C: an extrapolation of the device models) | yes | held-out runs | every held-out point within its bound: worst delay or slew +1.23 % (cell_rise of CLK to Q at 5 ps, 92.16 fF); worst constraint +0.71 ps (fall_constraint of D hold_rising at data 320 ps, clock 40 ps); worst capacitance -0.71 % (rise_capacitance of D) |
| ICGx2_ASAP7_75t_R | tt_0p77v_m55c (-55 C: an extrapolation of the device models) | yes | held-out runs | every held-out point within its bound: worst delay or slew +1.29 % (rise_transition of CLK to GCLK at 120 ps, 1.08 fF); worst constraint -1.37 ps (rise_constraint of SE setup_rising at data 320 ps, clock 320 ps); worst capacitance -0.63 % (rise_capacitance_range least of SE) |
| INVx1_ASAP7_75t_R | tt_0p77v_m55c (-55 C: an extrapolation of the device models) | yes | held-out runs | every held-out point within its bound: worst delay or slew +1.80 % (rise_transition of A to Y at 40 ps, 0.72 fF); worst capacitance -0.09 % (fall_capacitance of A) |


Of 42 cells at predicted corners, 22 were written. tt_0p63v_25c has five cells, tt_0p63v_125c, tt_0p63v_m40c three each, tt_0p70v_m55c four, tt_0p77v_m55c six, tt_0p56v_m55c one, and tt_0p63v_m55c none, so it has no library. The held-out runs missed at 68 points: 47 delays and slews, 38 of them of a rising output, and 21 setup and hold values, 19 of them at a 320 ps data or clock slew. 58 of the 68 lie at -55 C, where the corner is an extrapolation of the device models and of the model's temperature terms. No input capacitance missed. DHLx1 at tt_0p56v_m55c could not be checked because ngspice stopped with a time step too small in a held-out run (CLK to Q rise at 10 ps and 46.08 fF). Every cell left out stands in `signoff/pending` under `jig-orbit:liberty:CELL/CORNER/present` with the figures above.
