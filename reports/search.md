# Constraint search against a fine bisection

The setup and hold search (regula falsi on the normalised margin, from predicted brackets, with a 0.5 ps stop) was compared with a bisection to 0.02 ps at three points of every constrained table of every cell: data and clock slew (5, 5), (40, 40) and (320, 5) ps on the release index 5, 40 and 320 ps. Every side state and both data edges are tables of their own, so each corner has 40 tables and 120 points. The fine bisection uses the same trials and the same shared reference runs as the search.

The figures were printed by

```
python3 -m jig_orbit.tables.searchcheck --corner CORNER --cell DFFHQNx2_ASAP7_75t_R --cell DFFLQx4_ASAP7_75t_R --cell DHLx1_ASAP7_75t_R \
    --cell DLLx3_ASAP7_75t_R --cell ICGx2_ASAP7_75t_R --cell SDFHx1_ASAP7_75t_R -j 3
```

at tt_0p70v_25c on the commit "Benchmark can keep the results of its corner" and at tt_0p56v_m40c on the commit "A trial whose cell never comes to rest fails instead of stopping the build". The change between the two commits only affects a trial whose cell never comes to rest, which stopped the first tt_0p56v_m40c run at a D setup rise trial at 5 ps slews and did not occur in the tt_0p70v_25c run.

| corner | points | worst difference, search less fine bisection | points past 0.5 ps | search transients a point (references included) | fine bisection transients a point |
|---|---|---|---|---|---|
| tt_0p70v_25c | 120 | +0.485 ps (DHLx1 D hold fall at 40 and 40 ps, and SDFHx1 SE setup rise at 5 and 5 ps) | 0 | 7.33 | 15.14 |
| tt_0p56v_m40c | 120 | +0.493 ps (DFFHQNx2 D setup rise at 320 and 5 ps) | 0 | 7.65 | 15.29 |

The search writes the passing end of its last bracket, so its value lies above the fine one at every point but three, where it lies below by at most 0.011 ps, which is the fine bisection's own resolution.

Worst difference per cell:

| cell | tt_0p70v_25c | tt_0p56v_m40c |
|---|---|---|
| DFFHQNx2 | +0.373 ps | +0.493 ps |
| DFFLQx4 | +0.422 ps | +0.401 ps |
| DHLx1 | +0.485 ps | +0.344 ps |
| DLLx3 | +0.397 ps | +0.429 ps |
| ICGx2 | +0.457 ps | +0.434 ps |
| SDFHx1 | +0.485 ps | +0.482 ps |

## Decided grid check against a full search

The grid check decides each check point with two trials, at the interpolated value plus and less the 2 ps constraint grid limit, and a point whose decision fails is searched in full in the next round. The decided check was compared with a full search at every check point of every constrained table of DFFHQNx2, DHLx1 and ICGx2 on the index 5, 40 and 320 ps. These are the geometric midpoints (14.1 and 113.1 ps) along every index line and the four cell centres, 16 points a table and 256 a corner. Each table is first searched with the product's search, and its interpolated value is taken as the grid check takes it. Both methods then use the table's own reference runs. Every table here has a single side state, so the kept table is the searched one.

The full search starts from the point's first-point bracket and stops at 0.5 ps. Where its passing end lies within 0.5 ps of either line of the check, the point is bisected on to 0.02 ps and judged on that value. A point lies within the limit when its least passing gap is above the interpolated value less 2 ps and at most 2 ps above it. A point outside the limit must fail the decided check, and one that passes is a disagreement, which fails the command. A point within the limit should pass, and a failure there is counted because it costs one more round of the grid.

The figures were printed by

```
taskset -c 2-5 python3 -m jig_orbit.tables.searchcheck --decided --corner tt_0p70v_25c --cell DFFHQNx2_ASAP7_75t_R \
    --cell DHLx1_ASAP7_75t_R --cell ICGx2_ASAP7_75t_R -j 4
```

and by the same command with `--corner tt_0p56v_m40c`. Both ran on the working tree of the commit "Bad input refused at every new entry point, one Liberty and one JSON reader, one rule for listed misses, and a test of side pin levels", with the decided check, the shared hold placement and the model-centred brackets not yet committed. These three were committed unchanged as the next commit while the first run was going. The model-centred brackets do not enter either run, because each table is searched at one corner without centres. Both commands exited 0.

| corner | points | outside the limit, failed | within, passed | within, failed | outside, passed (disagreements) | bisected on to 0.02 ps | wall time |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 256 | 106 | 150 | 0 | 0 | 26 | 10 min 52 s |
| tt_0p56v_m40c | 256 | 118 | 138 | 0 | 0 | 13 | 13 min 45 s |

There is no disagreement at either corner, and the decided check failed no point within the limit. Distances below are the searched value, or the fine one where it was run, less the interpolated value, at data and clock slews in ps.

| corner | passing point farthest from the table | failing point nearest to the table | largest distance |
|---|---|---|---|
| tt_0p70v_25c | -1.992 ps, DFFHQNx2 D setup fall at 113.1 and 113.1 | -2.014 ps, DHLx1 D setup fall at 40 and 113.1 | -9.621 ps, ICGx2 ENA hold rise at 113.1 and 113.1 |
| tt_0p56v_m40c | +1.984 ps, DHLx1 D hold rise at 113.1 and 113.1 | -2.074 ps, ICGx2 ENA hold fall at 113.1 and 113.1 | -16.531 ps, DHLx1 D setup fall at 113.1 and 320 |

The fine value of the DFFHQNx2 point at -1.992 ps lies within the 0.02 ps stop of the line. The check's own trial at the interpolated value less 2 ps failed there, which puts the least passing gap above the line.

Points per table, both data edges together, outside and within the limit:

| table | tt_0p70v_25c outside / within | tt_0p56v_m40c outside / within |
|---|---|---|
| DFFHQNx2 D setup | 12 / 20 | 16 / 16 |
| DFFHQNx2 D hold | 9 / 23 | 16 / 16 |
| DHLx1 D setup | 15 / 17 | 15 / 17 |
| DHLx1 D hold | 13 / 19 | 17 / 15 |
| ICGx2 ENA setup | 15 / 17 | 10 / 22 |
| ICGx2 ENA hold | 14 / 18 | 18 / 14 |
| ICGx2 SE setup | 14 / 18 | 9 / 23 |
| ICGx2 SE hold | 14 / 18 | 17 / 15 |

At nine points the fine bisection put the point on the other side of a line than the 0.5 ps search had, and the decided check agreed with the fine value at each of them. Judged on the search alone, four of them would have been counted as disagreements and five as failures within the limit.

| corner | table | data, clock slew (ps) | table value (ps) | search (ps) | fine (ps) | fine distance (ps) | check |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | DFFHQNx2 D setup rise | 113.1, 40 | 15.632 | 17.672 | 17.478 | +1.846 | passed |
| tt_0p70v_25c | DFFHQNx2 D setup rise | 14.1, 113.1 | 0.841 | -0.997 | -1.196 | -2.037 | failed below |
| tt_0p70v_25c | DFFHQNx2 D setup fall | 113.1, 320 | -33.571 | -31.518 | -31.831 | +1.740 | passed |
| tt_0p70v_25c | DFFHQNx2 D hold rise | 113.1, 320 | 5.916 | 4.213 | 3.808 | -2.108 | failed below |
| tt_0p70v_25c | DFFHQNx2 D hold fall | 113.1, 14.1 | 4.597 | 3.020 | 2.551 | -2.046 | failed below |
| tt_0p70v_25c | DHLx1 D setup fall | 40, 113.1 | 17.797 | 16.027 | 15.782 | -2.014 | failed below |
| tt_0p56v_m40c | DHLx1 D hold rise | 113.1, 113.1 | 10.451 | 12.712 | 12.434 | +1.984 | passed |
| tt_0p56v_m40c | DHLx1 D hold fall | 113.1, 113.1 | -25.189 | -27.059 | -27.325 | -2.136 | failed below |
| tt_0p56v_m40c | ICGx2 SE setup fall | 113.1, 14.1 | 81.162 | 83.500 | 83.127 | +1.965 | passed |

Transients a point, counted as trials. Settling runs are not counted, nor are the 32 reference runs at the check points' own slews (two a table), which the grid check needs as well.

| corner | decided check | full search | fine bisection, at the points that took it | table search, reference runs included |
|---|---|---|---|---|
| tt_0p70v_25c | 1.81 | 11.38 | 4.73 | 7.24 |
| tt_0p56v_m40c | 1.78 | 11.22 | 4.54 | 7.62 |

The other cells were not run, among them SDFHx1, whose tables have two side states each, and neither were the other corners.

## Hold placement at the largest data slew

A flip-flop's hold trial places its relaxing data edge with the largest data slew of the table, 320 ps on the release index, instead of the point's own data slew, so that the hold points of one clock slew share a settling run. The study bisects each hold point to 0.02 ps twice, with the relaxing edge at the point's own data slew (the placement before this change) and at the largest one, both from the point's first-point bracket and with the same reference run. Both bisections take steps of 0.0195 ps from that bracket, so a difference is resolved to one step. The points are both data slews at which the placement moved (5 and 40 ps) at each of the three clock slews, for D hold of DFFHQNx2 and DFFLQx4 on both data edges, which makes 24 points.

The figures were printed by

```
taskset -c 2-5 python3 -m jig_orbit.tables.searchcheck --placement --corner tt_0p70v_25c --cell DFFHQNx2_ASAP7_75t_R \
    --cell DFFLQx4_ASAP7_75t_R --pin D --kind hold -j 4
```

on the same working tree as the decided check, after the three changes had been committed. By then `jig_orbit/engine/spice.py` held an uncommitted retry at a quarter of the time step after ngspice gives up on too small a step, and none of this run's transients was retried. The run took 4 min 27 s at 15.5 trials a point and placement.

The claim that the hold value moves by less than 0.1 ps does not hold. At 14 of the 24 points it moved by 0.1 ps or more, and the command exited 1. The largest move is -0.293 ps, at DFFHQNx2 D hold rise with data and clock slews of 40 ps, from -4.688 ps with the point's own data slew to -4.980 ps with the largest. At clock slews of 5 and 40 ps every point moved down, by 0.098 to 0.293 ps, so the shared placement gives the smaller and optimistic hold value there. At the 320 ps clock slew every point moved up, by 0.020 to 0.059 ps. The product was not changed.

Hold value with the relaxing edge at 320 ps less the value with the point's own data slew, in ps:

| table | data slew (ps) | clock 5 ps | clock 40 ps | clock 320 ps |
|---|---|---|---|---|
| DFFHQNx2 D hold rise | 5 | -0.176 | -0.176 | +0.059 |
| DFFHQNx2 D hold rise | 40 | -0.195 | -0.293 | +0.059 |
| DFFHQNx2 D hold fall | 5 | -0.176 | -0.117 | +0.020 |
| DFFHQNx2 D hold fall | 40 | -0.234 | -0.234 | +0.020 |
| DFFLQx4 D hold rise | 5 | -0.156 | -0.098 | +0.020 |
| DFFLQx4 D hold rise | 40 | -0.215 | -0.195 | +0.020 |
| DFFLQx4 D hold fall | 5 | -0.098 | -0.137 | +0.039 |
| DFFLQx4 D hold fall | 40 | -0.117 | -0.176 | +0.039 |

The other corners and the hold tables of SDFHx1 were not run.

The hold value does not settle with the distance of the relaxing edge, so no placement reproduces the old one. A one-off script, not kept in the repository, bisected DFFHQNx2 D hold rise and DFFLQx4 D hold fall at tt_0p70v_25c to 0.02 ps with the relaxing edge at the gap of data slews of 160, 320, 640 and 1280 ps, on the working tree of the commit "Decided grid checks that skip the earlier trial after a miss, hold points of one clock slew sharing a settling run, and bracket centres from a model of the corners built before" with the retry at a quarter of the time step. At 40 and 40 ps, DFFHQNx2 gave -4.688, -4.863, -4.980, -5.098 and -5.234 ps for the point's own slew and the four wider gaps, and DFFLQx4 gave -4.453, -4.551, -4.629, -4.707 and -4.785 ps. Every doubling of the gap lowers the hold by about 0.1 ps, at 5 and 5 ps by about half that. A second placement kept the clock edge where the point's own slew puts it and moved only the relaxing edge, as a 10 ps edge at 260 ps, just after the write. It moved the same points by -0.04 to -0.43 ps (DFFHQNx2 D hold rise at 40 and 320 ps: 9.609 ps with the old placement, 9.180 ps with the early edge). The hold therefore depends on how long the data has stood before the clock, at the level of a few tenths of a picosecond, and the old placement was no more relaxed than the new one. The shared placement is kept. The move stays below the 0.5 ps stop of the search, and the claim of less than 0.1 ps stands in `signoff/pending` as not met.
