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
