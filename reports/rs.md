# Driver impedance and temperature inversion

Rs is the slope of delay against load at 40 ps input slew, fitted from 11.52 fF up, divided by ln 2 (doc/manual.rst, Driver impedance and temperature inversion). The figures below come from `make datasheet` on the typical-corner library of run "make lib, all cells at tt_0p70v_25c", and from `make sample` for the CI sample corners.

## Rs at tt_0p70v_25c

| cell | arc | Rs rise (kohm) | Rs fall (kohm) | fit loads (fF) | largest residual rise, fall (ps) | direct slope error rise, fall |
|---|---|---|---|---|---|---|
| DFFHQNx2 | CLK to QN | 3.03 | 2.67 | 11.52 to 46.08 | 0.62, 1.04 | -0.34 %, -1.09 % |
| DFFLQx4 | CLK to Q | 1.48 | 1.24 | 11.52 to 92.16 | 0.08, 0.16 | -0.07 %, -0.06 % |
| DHLx1 | CLK to Q | 5.85 | 4.92 | 11.52 to 46.08 | 0.03, 0.04 | -0.01 %, -0.01 % |
| DHLx1 | D to Q | 5.86 | 4.93 | 11.52 to 46.08 | 0.03, 0.04 | -0.02 %, -0.02 % |
| DLLx3 | CLK to Q | 1.98 | 1.68 | 11.52 to 92.16 | 0.36, 0.68 | -0.09 %, -0.39 % |
| DLLx3 | D to Q | 1.98 | 1.68 | 11.52 to 92.16 | 0.37, 0.68 | -0.12 %, -0.41 % |
| ICGx2 | CLK to GCLK | 2.94 | 2.47 | 11.52 to 46.08 | 0.04, 0.02 | -0.02 %, -0.02 % |
| SDFHx1 | CLK to QN | 5.86 | 4.96 | 11.52 to 46.08 | 0.13, 0.32 | -0.00 %, +0.01 % |
| INVx1 | A to Y | 5.85 | 4.92 | 11.52 to 46.08 | 0.02, 0.01 | -0.01 %, -0.01 % |

The direct slope error is the fitted slope against the slope between two direct runs at unseen loads (16.29 and 32.58 fF, or 19.37 and 54.80 fF for the x3 and x4 cells), run "make datasheet, Rs slopes at tt_0p70v_25c".

## The slope check and its tolerance

The largest direct slope errors measured are -1.09 % at tt_0p70v_25c (DFFHQNx2 CLK to QN fall, in both the release and the sample library) and -1.69 % at the predicted corner tt_0p63v_125c (the same arc, run "local sample, Rs slopes at tt_0p63v_125c" of `make sample`, whose runs `.ci/run` repeats). The tolerance is set at 3 %, above the largest measured error with room for the other corners, and well under the 10 % that the specification allows.

The arcs whose direct rise and fall slopes differ most, as a share of the larger slope, are:

| library | arc | rise (ps/fF) | fall (ps/fF) | difference |
|---|---|---|---|---|
| release, tt_0p70v_25c | DFFLQx4 CLK to Q | 1.025 | 0.861 | 15.9 % |
| sample, tt_0p70v_25c | INVx1 A to Y | 4.054 | 3.409 | 15.9 % |
| sample, tt_0p63v_125c | INVx1 A to Y | 5.164 | 4.135 | 19.9 % |

The planted fault `tests/faults/rs_edge.patch` fits each edge from the other edge's table, and its `[[fault]]` entry expects the check at tt_0p63v_125c to fail on INVx1 A to Y. The difference there is 19.9 %, more than six times the 3 % tolerance. `signoff run signoff/sample.toml --only faults` on the local sample build caught it. Under the fault INVx1 A to Y missed by -20.19 % (rise) and +24.00 % (fall), and DFFHQNx2 CLK to QN by -15.21 % and +14.80 %.

## The fitter on an ideal resistor

An ideal 40 ps ramp through 3 kohm into 11.52, 23.04 and 46.08 fF gives 2.913 kohm, -2.89 % against the 5 % bound (`jig_orbit.figures.rs ideal`). The closed form of a ramp into one RC pole gives -2.86 %. A slope read without ln 2 would be 44 % high.

Behind a ramp the slope over ln 2 reads low, because a ramp is not a step. The same fit over the same loads, by ngspice with the closed form agreeing within 0.03 percentage points (a one-off sweep of `rs.ideal_check`, not kept), reads:

| resistor (kohm) | 1.0 | 1.5 | 2.0 | 2.5 | 3.0 | 4.0 | 6.0 |
|---|---|---|---|---|---|---|---|
| error of slope over ln 2 | -4.18 % | -6.03 % | -5.22 % | -4.02 % | -2.89 % | -1.64 % | -0.73 % |

Between about 1.2 and 2.3 kohm the bias passes 5 %. No arc of the typical corner lies there: over its loads the closed form gives at most -4.1 % (ICGx2 fall, 2.47 kohm), and DFFLQx4 and DLLx3 are fitted up to 92.16 fF, where their bias is -3.9 % at most. Arcs at the faster corners may fall into that range. The two low resistors are kept as listed misses in `tests/test_rs.py`, and the row `own:figures:rs_ramp` stands in `signoff/pending` until Rs has a ramp-aware definition, which needs a design review.

## Temperature inversion supplies

At 40 ps input slew and the middle load of the cell's index (5.76 fF, or 11.52 fF for DFFLQx4 and DLLx3), run "make datasheet, inversion supplies of CELL":

| cell | arc | rise (V) | fall (V) |
|---|---|---|---|
| DFFHQNx2 | CLK to QN | 0.6011 | 0.5682 |
| DFFLQx4 | CLK to Q | 0.5847 | 0.5913 |
| DHLx1 | CLK to Q | 0.5578 | 0.5491 |
| DHLx1 | D to Q | 0.5491 | 0.5578 |
| DLLx3 | CLK to Q | 0.5716 | 0.5578 |
| DLLx3 | D to Q | 0.5616 | 0.5578 |
| ICGx2 | CLK to GCLK | 0.5945 | 0.6175 |
| SDFHx1 | CLK to QN | 0.5749 | 0.5491 |
| INVx1 | A to Y | 0.5749 | 0.5650 |

Each value is the middle of a bracket of 3.3 mV (6 steps from the 0.56 to 0.77 V bracket) or 4.4 mV (4 steps from 0.49 to 0.56 V). The bracket was widened for seven edges, whose slope at 0.56 V was already positive. Below the inversion supply, delay falls as temperature rises. In every edge the direct runs 10 mV below and above the result gave slopes of opposite sign, from 0.0009 to 0.0109 ps/K in size.
