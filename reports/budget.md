# Budget

The figures below were measured on the development machine (8 cores, 24 GiB) on 2026-12-19 and 2026-12-20. Each names the command that made it. Runs under `taskset -c 0,1` (or another pair of cores) stand for the two-core machine of CI.

## Measured before the faster method

These figures are of the method before issue 9: every trial ran from the supply ramp with `uic`, and setup and hold were bisected.

| figure | value | run |
|---|---|---|
| one transient at the slowest point (DFFHQNx2 CLK to QN, 320 ps, 46.08 fF, tt_0p56v_m40c), output rise | 0.94 s, window 1.9 ns | `taskset -c 0 python3 -m jig_orbit.tables.budget`, empty cache, engine started before timing |
| the same, output fall | 0.92 s | the same run |
| mean transients per bisected constraint point | 9.7 (620 transients over 64 points, each with its reference run) | DLLx3 at tt_0p70v_25c, release index, in `make lib` ("make lib, all cells at tt_0p70v_25c") |
| typical-corner build of DFFHQNx2, DFFLQx4 and INVx1 | 36 min 29 s wall, 130 MB peak resident memory | GNU `time -v taskset -c 0,1 make lib JOBS=2 CELLS="DFFHQNx2_ASAP7_75t_R DFFLQx4_ASAP7_75t_R INVx1_ASAP7_75t_R"` in a clean clone with an empty cache |
| of which DFFHQNx2, DFFLQx4, INVx1 | 988 s, 1171 s, 20 s | the same run |
| typical-corner build of all seven cells | 77 min 31 s wall, 311 CPU minutes for five of the cells (INVx1 and DHLx1 ran beside it on two other cores, 24 s and 213 s; ICGx2 also ran there for about 5 minutes before that copy was stopped, so the CPU time is a little high) | `taskset -c 2-7 make lib JOBS=6`, with no cache entry valid for the current deck options |
| of which DFFHQNx2, DFFLQx4, DLLx3, ICGx2, SDFHx1 | 678 s, 836 s, 326 s, 561 s, 2230 s | the same run |
| `.ci/run` whole (install, 115 tests in 59 s, six-corner sample with its prediction and held-out runs, signoff with one planted fault) | 22 min 54 s wall, 240 MB peak resident memory | `env -i PATH=... HOME=<empty folder> taskset -c 0,1 bash .ci/run` in a clean clone of commit "README on the CI sample", beside a read-only copy of the shared folder; the single-corner sample of an earlier commit took 4 min 21 s |
| `.ci/run` whole, at the review of the landed code | 47 min 34 s wall, of which the sample build 2671 s | `.ci/run` in a clean clone on two cores of a busy eight-core machine, commit "Decks refuse rise and fall thresholds that differ" |

## One direct corner with the faster method

`python3 -m jig_orbit.tables.budget corner -j 2 --keep FOLDER` builds tt_0p70v_25c of all seven cells with an empty cache in a folder of its own and prints the figures below from the run log of each worker. Both runs were made under GNU `time -v` and `taskset` on two cores each, side by side with other runs on the remaining six cores of the machine (sample builds, comparisons and CI), so the machine was busy throughout. Transient counts do not depend on the load of the machine; seconds do: the same 98 DFFHQNx2 delay trials took 0.659 s each in the first run and 0.396 s in the second.

| figure | commit "Report: the constraint search against a 0.02 ps bisection at 240 points" (stored state, windows ended once decided, Illinois search, one reference per slew, refinement once) | commit "Settling runs shared wider" (also settling runs shared by delay columns and at the coarse step) |
|---|---|---|
| cores | 0 and 1 | 6 and 7 |
| wall | 121.8 min | 94.5 min |
| CPU | 3.915 core-hours | 3.020 core-hours |
| peak resident memory | 369 MB | 326 MB |
| transients | 14,808, 0.573 s each | 15,443, 0.539 s each |
| settling runs | 3,880, 1.318 s each | 2,179, 0.958 s each |
| share of simulated time in settling runs | 37.6 % | 20.0 % |
| constraint points and transients a point, reference runs included | 892, 6.50 | 920, 6.42 |
| share by cell | SDFHx1 52.6 %, DFFLQx4 14.5 %, ICGx2 12.4 %, DFFHQNx2 11.1 %, DLLx3 5.3 %, DHLx1 3.9 %, INVx1 0.2 % | SDFHx1 57.3 %, ICGx2 14.3 %, DFFLQx4 11.2 %, DFFHQNx2 8.2 %, DLLx3 4.6 %, DHLx1 4.0 %, INVx1 0.3 % |
| share by activity | grid checks 49.6 %, constraint search 42.5 %, delay tables 7.5 %, capacitance 0.4 % | grid checks 47.1 %, constraint search 46.4 %, delay tables 6.0 %, capacitance 0.5 % |
| wall per cell (two workers) | DFFHQNx2 835 s, DFFLQx4 1083 s, DHLx1 299 s, DLLx3 402 s, ICGx2 902 s, SDFHx1 3752 s, INVx1 33 s | DFFHQNx2 493 s, DFFLQx4 659 s, DHLx1 240 s, DLLx3 274 s, ICGx2 805 s, SDFHx1 3155 s, INVx1 39 s |

The second run's delay leads were too short and some large-load delays came out up to 2.1 % low (doc/manual.rst, Simulation). The commit after it, "Delay lead four times the window guess", lengthens only the settling run of each delay column, which is shared by the column's seven slews; it was not benchmarked again. Delay tables were 6.0 % of the simulated time of the second run.

### Levers

| lever | measured effect | how it was measured |
|---|---|---|
| search: Illinois regula falsi from predicted brackets, one reference run per slew | 9.7 transients a constraint point before (DLLx3, bisection, reference run per point), 6.50 and 6.42 after over all constrained cells, reference runs included | the rows above; `reports/search.md` gives 7.33 and 7.65 a point on the fixed sample of 120 points per corner |
| stored state and windows ended once decided | not separated on a whole corner: the constraint points, grid and index changed with the search in the same commits. The transient itself no longer runs the prefix; the settling runs that replace it were 37.6 % of the simulated time before the next lever | the first column |
| settling runs shared by a delay load column, at the coarse step for every run | settling runs from 3,880 to 2,179 and their simulated time from 5,114 s to 2,087 s, 22 % of the first run's simulated 13,599 s; core-hours from 3.915 to 3.020 | the two columns; the constraint values of the two commits agreed to 0.058 ps at 48 points bisected to 0.02 ps (doc/manual.rst, Simulation) |
| refinement once, at the two extreme corners | applies across corners, so one corner cannot show it; the CI sample uses it on its six fit corners | the CI rows below |

### Against the target

The target of issue 9 is 0.75 core-hours a direct corner. Before the faster method the corner took about 5.3 core-hours (the typical-corner build of all seven cells in the first table). The measured figure is now 3.02 core-hours on a busy machine, four times the target, so nine direct corners would take about 27 core-hours against the 6.75 that the release budget gives them, and `make release` is not built (`own:model:release_grid` in `signoff/pending`). The largest remaining cost is setup and hold: the constraint grid check and the constraint search took 47.1 % and 46.4 % of the simulated time. By cell, SDFHx1 took 57.3 %: six constrained groups, of which only SE had two side states in that run, whose indices grew over three check rounds; its grid-check trials and their settling runs alone took 1,637 s of its 4,223 s simulated. Each grid check point costs two trials and, for hold, a settling run of its own, because the relaxing data edge of a hold race lies in its prefix and moves with both slews.

The committed typical-corner library was rebuilt on the commit "Delay lead four times the window guess" (see CI and the typical corner below), and its delays and slews were compared with the library committed before.

## One direct corner with decided checks and shared hold settling

`taskset -c 0,1 time -v python3 -m jig_orbit.tables.budget corner --corner tt_0p70v_25c -j 2 --keep FOLDER` on a clean clone of the commit "Decided grid checks that skip the earlier trial after a miss, hold points of one clock slew sharing a settling run, and bracket centres from a model of the corners built before", with an empty cache. The other six cores ran the SDFHx1 release corners and a helper's search studies throughout, so the machine was busy. The bracket centres from other corners do not act in a one-corner build.

| figure | commit "Settling runs shared wider" | this commit |
|---|---|---|
| cores | 6 and 7 | 0 and 1 |
| wall | 94.5 min | 77.1 min |
| CPU | 3.020 core-hours | 2.435 core-hours |
| peak resident memory | 326 MB | 255 MB |
| transients | 15,443, 0.539 s each | 14,877, 0.491 s each |
| settling runs | 2,179, 0.958 s each | 1,303, 0.820 s each |
| constraint points and transients a point, reference runs included | 920, 6.42 | 900, 6.46 |
| share by cell | SDFHx1 57.3 %, ICGx2 14.3 %, DFFLQx4 11.2 %, DFFHQNx2 8.2 %, DLLx3 4.6 %, DHLx1 4.0 %, INVx1 0.3 % | SDFHx1 49.9 %, ICGx2 16.3 %, DFFLQx4 12.3 %, DFFHQNx2 9.2 %, DLLx3 6.4 %, DHLx1 5.8 %, INVx1 0.2 % |
| share by activity | grid checks 47.1 %, constraint search 46.4 %, delay tables 6.0 %, capacitance 0.5 % | constraint search 50.5 %, grid checks 41.8 %, delay tables 7.3 %, capacitance 0.5 % |
| wall per cell (two workers) | DFFHQNx2 493 s, DFFLQx4 659 s, DHLx1 240 s, DLLx3 274 s, ICGx2 805 s, SDFHx1 3155 s, INVx1 39 s | DFFHQNx2 441 s, DFFLQx4 599 s, DHLx1 273 s, DLLx3 313 s, ICGx2 749 s, SDFHx1 2222 s, INVx1 25 s |

The corner costs 2.435 core-hours, 19 % less than before, against a target of 1.0 and the plan's budget line of 0.6. The settling runs fell from 2,179 to 1,303, because the hold points of one clock slew now share one. The decided check now skips the earlier trial once the later one has failed. In DFFHQNx2, its 368 check points took 575 transients, 1.56 a point. The constraint search is now the larger share. Its 6.46 transients a point at one corner are set by the first point of each table, which starts from the wide first-point bracket, and by the indices that grow from 3 by 3 to 4 by 5 over three rounds (DFFHQNx2 D setup and hold). The kept tables of the run were written into the typical library of that commit (see the typical corner below), which the run in the next section has since replaced.

The bracket centres from a model of the corners built before act only where a cell is built at three or more corners. In the CI sample (DFFHQNx2 at six corners), the commit "Bad input refused at every new entry point, one Liberty and one JSON reader, one rule for listed misses, and a test of side pin levels" took 868 search transients over 144 constraint points (6.03 a point, `.ci/run` on its clean clone). This commit took 683 over 120 (5.69 a point, `taskset -c 6,7 make sample JOBS=2` in a clean clone). Each figure counts the searches of every round and every corner of the results files (`search_trials`). The index differs between the two, because the indices grew differently. By corner, in build order after the two extremes, the figures went from 6.00 to 5.65 (tt_0p56v_125c), 6.83 to 5.35 (tt_0p70v_25c), 4.67 to 4.25 (tt_0p70v_125c) and 4.79 to 4.35 (tt_0p77v_25c). Below 4.5 a point is reached only at the corners built after four others. At one corner, which the target names, the search stays at 6.46.

## One direct corner with both levels of the scan flop's other data pin

`taskset -c 0,1 time -v python3 -m jig_orbit.tables.budget corner --corner tt_0p70v_25c -j 2 --keep FOLDER` on a clean clone of the commit "Scan flop checks: D and SI searched with the other data pin low and high, the larger kept", with an empty cache. Each D and SI table of SDFHx1 is now searched and checked in two side states, as SE was before. The other six cores were idle except for about six minutes of tests on two of them, so the seconds of this run are not comparable with those of the busy machine above, while its transient counts are.

| figure | value |
|---|---|
| wall | 50.0 min |
| CPU | 1.606 core-hours |
| peak resident memory | 322 MB |
| transients | 16,577 (14,877 in the run of decided checks), 0.290 s each |
| settling runs | 1,469 (1,303), 0.469 s each |
| constraint points and transients a point, reference runs included | 1,044 (900), 6.39 (6.46) |
| runs retried at a quarter of their step | 0 |
| share by cell | SDFHx1 52.9 %, ICGx2 17.8 %, DFFLQx4 12.1 %, DFFHQNx2 7.8 %, DLLx3 5.2 %, DHLx1 4.0 %, INVx1 0.2 % |
| share by activity | constraint search 52.1 %, grid checks 40.3 %, delay tables 7.1 %, capacitance 0.5 % |
| wall per cell (two workers) | DFFHQNx2 244 s, DFFLQx4 377 s, DHLx1 125 s, DLLx3 162 s, ICGx2 529 s, SDFHx1 1,548 s, INVx1 16 s |

The two extra side states of SDFHx1 add 1,700 transients (11.4 %) and 144 constraint points to the corner. The corner cost of 1.606 core-hours stays above the target of 1.0 and the plan's budget line of 0.6, so nine direct corners take about 14.5 core-hours on an idle machine (`own:model:release_grid`).

The committed `lib/jig_orbit_tt_0p70v_25c.lib` and `lib/SDFHx1_ASAP7_75t_R.v` were written from the kept tables of this run, by `python3 -m jig_orbit.views.write fragment` and `merge` and by `python3 -m jig_orbit.views.verilog write`. `python3 -m jig_orbit.views.liberty OLD NEW --by-cell` against the library before found every index unchanged, every delay, slew and pin capacitance of the seven cells unchanged, and every constraint of the six other cells unchanged. The SDFHx1 constraints that moved all rose:

| table | entries | entries up by more than 0.5 ps | largest rise |
|---|---|---|---|
| SI hold fall | 16 | 16 | 5.458 ps (320 and 320 ps, 23.549 to 29.007 ps) |
| SI setup rise | 20 | 20 | 3.154 ps |
| D hold fall | 16 | 7 | 1.390 ps |
| D setup rise | 20 | 1 | 0.587 ps |
| D hold rise | 16 | 0 | 0.124 ps |

## CI and the typical corner

| figure | value | run |
|---|---|---|
| `.ci/run` whole, with decided checks, shared hold settling and model-centred brackets | 21 min 42 s wall, 2,069 CPU seconds, 243 MB peak resident memory; tests 343 s, sample build 910 s, signoff of the sample SIGNOFF PASS with three faults caught | `env -i PATH=... HOME=<empty folder> taskset -c 0,1 time -v bash .ci/run` in a clean clone of the commit "Budget: one direct corner with decided checks and shared hold settling; the typical library written from that run and compared with the one before; pending rows for the targets not met", with the release builds on the other cores stopped for its length; a helper's signoff trials ran on cores 6 and 7 |
| `.ci/run` whole, with Rs, the inversion supply, the CI design and the wire sample | 31 min 41 s wall, 3,035 CPU seconds, 242 MB peak resident memory; tests 400 s, sample build 1,433 s, signoff of the sample SIGNOFF PASS with three faults caught | `env -i PATH=... HOME=<empty folder> taskset -c 0,1 time -v bash .ci/run` in a clean clone of the commit "Design review rows name what now covers them; the CI run of the timed paths named", while the other six cores built release corners |
| `.ci/run` whole, the same method at the commit "Wire figures: reduced coupled-line model, direct coupled runs and the Miller fault" | 33 min 18 s wall, 3,156 CPU seconds; tests 406 s, sample build 1,524 s, SIGNOFF PASS | the same command, while the other six cores built release corners |
| `.ci/run` whole, before the wire figures, at the commit "Rs, its checks, the inversion supply and the datasheet" | 26 min 19 s wall, 2,617 CPU seconds; tests 233 s, sample build 1,279 s, SIGNOFF PASS | the same command, while other runs shared the other cores |
| `.ci/run` whole, with the four-times delay lead | 29 min 51 s wall, 2,960 CPU seconds, 243 MB peak resident memory; tests 296 s, sample build 1,444 s, signoff of the sample SIGNOFF PASS | `env -i PATH=... HOME=<empty folder> taskset -c 0,1 time -v bash .ci/run` in a clean clone of the commit "Committed sample library and scaling report from a sample build with the four-times lead", with the other six cores idle |
| `.ci/run` whole, before the four-times delay lead | 26 min 19 s wall, 2,632 CPU seconds, 243 MB peak resident memory; tests 215 s, sample build 1,312 s, signoff of the sample SIGNOFF PASS | `env -i PATH=... HOME=<empty folder> taskset -c 2,3 time -v bash .ci/run` in a clean clone of the commit "Committed sample library and scaling report from the sample build of the commit 'Settling runs shared wider'", while the other six cores ran a benchmark and a library build |
| `make sample` alone | 25 min 37 s wall, 44.6 CPU minutes, 121 MB peak resident memory | `taskset -c 2,3 time -v make sample JOBS=2` in a clean clone of the same commit with an empty cache, while the other six cores were busy |
| signoff's own share on one corner | 1 min 20 s wall, 144 CPU seconds (0.04 core-hours, about 1.3 % of the 3.02 core-hours of the characterisation), 239 MB peak resident memory | `taskset -c 0,1 time -v signoff run signoff/jig-orbit.toml` on the rebuilt typical-corner library |
| typical-corner library of all seven cells | 36 min 30 s wall on six cores, later eight, shared with other runs: SDFHx1 1,859 s with six workers; DHLx1 469 s, DLLx3 643 s, INVx1 44 s, DFFHQNx2 1,026 s, ICGx2 1,056 s, DFFLQx4 1,340 s three at a time with two workers each | `python3 -m jig_orbit.tables.run --profile release --corner tt_0p70v_25c --cell SDFHx1_ASAP7_75t_R -j 6` beside `make -j 3 JOBS=2` of the other six tables, then `make lib`, run named "make lib, all cells at tt_0p70v_25c", commit "Delay lead four times the window guess, by load alone" |

The CI sample target of issue 18, 12 minutes on two otherwise idle cores, is not met either: the sample built in 910 s (15.2 min) in the first row, down from 1,352 s in the `.ci/run` of the commit before the decided checks on a busier machine. The CI sample target of issue 9, 15 minutes on two idle cores, is not met: on two cores with the other six idle, two CI runs of the same method built the sample in 1,444 s and 1,220 s (the first row of the table and the run on the commit "Budget and README: CI on two otherwise idle cores with the four-times delay lead", 25 min 55 s whole, tests 285 s), against 900 s. The two runs differ by 15 % with nothing else running, so a single figure here carries that spread.

The table files of the rebuilt typical corner were compared with the library committed before, at every index point that both have, by a one-off script that read the library with the `liberty` parser and is not kept in the repository: the delays and slews of DFFHQNx2 and SDFHx1 differ by at most 0.012 % and 0.016 % (bound 0.05 %), those of DFFLQx4 and the clock-to-output arcs of the latches by at most 0.05 %, ICGx2 by at most 0.31 %, and the D to Q arcs of the latches and INVx1 by up to 0.51 % (DHLx1 D to Q rise at 10 ps and 0.72 fF), because the library before had shorter leads (doc/manual.rst, Simulation). `signoff run signoff/jig-orbit.toml` passed the rebuilt, liberty, reference, logic and arcs checks at tt_0p70v_25c, as before, and stays open only for the corners not built (`reports/accuracy.md`).

The typical library of the commit "Budget: one direct corner with decided checks and shared hold settling; the typical library written from that run and compared with the one before; pending rows for the targets not met" was written from the kept tables of the benchmark of decided checks, by `python3 -m jig_orbit.views.write fragment` and `merge`, so its comment names the run "jig_orbit.tables.budget corner tt_0p70v_25c". `python3 -m jig_orbit.views.liberty OLD NEW --by-cell` compared it with the library committed before, at every index point that both hold:

| cell | delays and slews | setup and hold | pin capacitance |
|---|---|---|---|
| DFFHQNx2 | 0.000 % over 196 entries | -0.597 ps over 80 (D hold rise at 113.1 and 5 ps) | 0.000 % |
| DFFLQx4 | 0.000 % over 256 | -0.557 ps over 80 (D hold fall at 113.1 and 40 ps) | 0.000 % |
| DHLx1 | 0.000 % over 392 | 0.000 ps over 80 | 0.000 % |
| DLLx3 | 0.000 % over 448 | 0.000 ps over 72 | 0.000 % |
| ICGx2 | 0.000 % over 252 | 0.000 ps over 212 | 0.000 % |
| SDFHx1 | 0.000 % over 196 | -1.155 ps over 260 (D hold fall at 40 and 40 ps, 6.097 to 4.942 ps) | 0.000 % |
| INVx1 | 0.000 % over 528 | none | 0.000 % |

Delays, slews, capacitances, latch and clock gate constraints are unchanged. Only flip-flop holds moved, every one downward, because their relaxing data edge now stands further before the clock (`reports/search.md`, Hold placement at the largest data slew). Of the 784 constraint entries, 33 moved by more than the 0.5 ps that the issue allows: 30 of SDFHx1 (D, SI and SE hold), 2 of DFFLQx4 and 1 of DFFHQNx2, at most -1.155 ps. This stands in `signoff/pending` as `own:tables:hold_placement`.

## Datasheet figures of the typical corner

| figure | value | run |
|---|---|---|
| `make datasheet` from an empty cache: Rs fit, slopes at two unseen loads (22 delay tables of one slew and two loads), the ideal resistor (3 runs), and the inversion search of the 18 output edges with the temperature plot points | 5 min 34 s wall, 624 CPU seconds (0.173 core-hours), 115 MB peak resident memory; 794 transients and 748 settling runs, of which the inversion search took 740 and 704 | `env JIG_BUILD=<empty folder> taskset -c 6,7 time -v make datasheet JOBS=2 RUN="make datasheet"` on the typical-corner library of `make lib`, on the commit "Rs, its checks, the inversion supply and the datasheet" (the working tree before it was committed, with the same code), while the other cores ran tests |

The release budget gives 0.2 core-hours to the inversion search and 0.35 to the Rs checks, wire direct runs and timed paths together. The inversion search of one corner's supplies covers every output arc once, because it runs its own supplies and temperatures. The Rs slope runs repeat at every corner that has a library, about 0.01 core-hours each at the typical corner.

## Wire figures of the typical corner

| figure | value | run |
|---|---|---|
| reduced model of all seven cells: 877 points (121 added by the length check) and 36 length searches | 513 s wall, about 31 core-minutes; by stage, sections 27 s, points 118 s, added points 174 s, length searches 191 s | `taskset -c 4-7 python3 -m jig_orbit.wires.coupled figures lib/jig_orbit_tt_0p70v_25c.lib build/sample/wire/test_lef.json OUT -j 4` from an empty cache (`JIG_BUILD` set to an empty folder), working tree of the commit "Wire figures: reduced coupled-line model, direct coupled runs and the Miller fault" before it was committed, while other runs shared the machine |
| direct coupled runs of the fixed sample, 252 points | 3 min 13 s wall on six cores, about 0.25 core-hours | `python3 -m jig_orbit.wires.crosstalk sample lib/jig_orbit_tt_0p70v_25c.lib build/sample/wire/test_lef.json OUT -j 6` from an empty cache, the same working tree |
| the CI sample's wire points: DFFHQNx2 CLK to QN on M2 at 10 and 500 um, three patterns, reduced and direct | 30.7 s wall | `taskset -c 4,5 python3 -m jig_orbit.wires.crosstalk sample build/sample/lib/jig_orbit_tt_0p70v_25c.lib build/sample/wire/test_lef.json OUT --cell DFFHQNx2_ASAP7_75t_R --arc CLK:QN --layer M2 --length 10 --length 500 -j 2` from an empty cache, the same working tree |

The release budget gives 0.35 core-hours to the Rs checks, the wire direct runs and the timed paths together. The direct coupled sample alone takes about 0.25 core-hours a corner, and the architecture runs it at three corners, about 0.75 core-hours, so the line is not met.

## The release

The release was built in pieces over two working sessions on the eight-core machine, each cell's nine direct corners in one `python3 -m jig_orbit.tables.corners --profile release --cell CELL --out build/release/tables` run on two or more cores, beside other runs. Runs that were stopped were started again and resumed from the cache, so no wall time of a whole `make release` from an empty cache was measured, and the sums below are the seconds that each run spent on each corner, cache hits included.

| figure | value | run |
|---|---|---|
| INVx1, nine direct corners | 100 s | one `jig_orbit.tables.corners` run, `-j 2`, run named "release corners, INVx1" |
| DHLx1, nine direct corners | 2,757 s | the same, "release corners, DHLx1", with the cache of the typical-corner build |
| DFFHQNx2, nine direct corners | 4,742 s | the same, "release corners, DFFHQNx2" |
| DLLx3, nine direct corners | 4,911 s, with tt_0p56v_m40c from the cache of a first run that stopped there after three rounds of the constraint grid check | the same, "release corners, DLLx3", with five rounds |
| DFFLQx4 and ICGx2 | not measured as a whole: both were stopped and resumed, and ICGx2 was run once more from the cache to keep each side state's tables | "release corners, DFFLQx4", "release corners, ICGx2" |
| SDFHx1 | not finished: after about three hours of this session on two to eight cores, resumed from the cache several times, the run stopped at tt_0p70v_m40c, its fifth corner, where ngspice aborted the settling run of an SE hold trial with a time step too small | "release corners, SDFHx1" |
| predicted corners, libraries and views of six cells (42 verdicts, each with its held-out runs) | 8 min 46 s wall, 1,856 CPU seconds, 176 MB peak resident memory; the held-out runs of DLLx3 were made here and most of the other cells' came from the cache of earlier verdicts | `taskset -c 0-3 time -v make -j 4 release-libs RELEASE_CELLS="<six cells>" JOBS=1 RUN="make release"` |

The release cannot finish in four hours on two cores. One direct corner of the seven cells measured 3.02 core-hours (the benchmark above, on two cores of a busy machine) and 3.92 core-hours under `taskset -c 0,1` with the method before "Settling runs shared wider", so the nine direct corners alone take about 27 core-hours, 13.6 hours on two cores, before the held-out runs and signoff. The largest cost is SDFHx1, 57.3 % of a direct corner, and within every cell the constraint grid check and the constraint search (47.1 % and 46.4 % of the simulated time). It stands in `signoff/pending` as `own:model:release_grid`.
