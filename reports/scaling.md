# Voltage-temperature scaling on the CI sample

The CI sample (DFFHQNx2 and INVx1, delay index of the release, constraint index 5 and 80 ps before refinement) was characterised directly at six corners (0.56, 0.70 and 0.77 V at 25 and 125 C) by one `python3 -m jig_orbit.corners` command per cell. The indices were refined at the two extreme fit corners (tt_0p56v_25c and tt_0p77v_125c), joined, and every other fit corner was built once on the joined indices with its own grid checks; a check that missed there would have grown the joined index and extended the corners already built by the new rows and columns only. The scaling model was fitted per table entry on those six corners and wrote tt_0p63v_125c (`jig_orbit.predict`). Direct runs at a fixed sample of grid points of tt_0p63v_125c (first, middle and last index points, and for setup and hold the first and last) were compared with the predicted tables (`jig_orbit.heldout`). The bounds are 3 % or 2 ps for delays and slews, 2 ps for setup and hold and 3 % for pin capacitance, at the sample points and at every fit corner.

The tables below were printed by `python3 -m jig_orbit.report --predicted build/sample/tables/tt_0p63v_125c/*.json --heldout build/sample/heldout/tt_0p63v_125c/*.json` after `taskset -c 0-7 make sample JOBS=8 RUN="make sample"` (run named "make sample", with the cache of earlier builds, whose entries are keyed on every input of a run) on the commit "Manual: the short-lead error is 2.1 %", whose method is that of "Delay lead four times the window guess, by load alone". With six corners and five coefficients each entry has one degree of freedom left, so the residuals at the fit corners are small by construction and the held-out runs carry the weight.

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

The release corners are not built yet; they stand in `signoff/pending`.
