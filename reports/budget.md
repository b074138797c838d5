# Budget

The figures below were measured on the development machine (8 cores, 24 GiB) on 2026-12-19. Each names the command that made it. Runs under `taskset -c 0,1` stand for the two-core machine of CI.

## Measured

| figure | value | run |
|---|---|---|
| one transient at the slowest point (DFFHQNx2 CLK to QN, 320 ps, 46.08 fF, tt_0p56v_m40c), output rise | 0.94 s, window 1.9 ns | `taskset -c 0 python3 -m jig_orbit.budget`, empty cache, engine started before timing |
| the same, output fall | 0.92 s | the same run |
| mean transients per bisected constraint point | 9.7 (620 transients over 64 points, each with its reference run) | DLLx3 at tt_0p70v_25c, release index, in `make lib` ("make lib, all cells at tt_0p70v_25c") |
| typical-corner build of DFFHQNx2, DFFLQx4 and INVx1 | 36 min 29 s wall, 130 MB peak resident memory | GNU `time -v taskset -c 0,1 make lib JOBS=2 CELLS="DFFHQNx2_ASAP7_75t_R DFFLQx4_ASAP7_75t_R INVx1_ASAP7_75t_R"` in a clean clone with an empty cache |
| of which DFFHQNx2, DFFLQx4, INVx1 | 988 s, 1171 s, 20 s | the same run |
| typical-corner build of all seven cells | 77 min 31 s wall, 311 CPU minutes for five of the cells (INVx1 and DHLx1 ran beside it on two other cores, 24 s and 213 s; ICGx2 also ran there for about 5 minutes before that copy was stopped, so the CPU time is a little high) | `taskset -c 2-7 make lib JOBS=6`, with no cache entry valid for the current deck options |
| of which DFFHQNx2, DFFLQx4, DLLx3, ICGx2, SDFHx1 | 678 s, 836 s, 326 s, 561 s, 2230 s | the same run |
| `.ci/run` whole (install, 115 tests in 59 s, six-corner sample with its prediction and held-out runs, signoff with one planted fault) | 22 min 54 s wall, 240 MB peak resident memory | `env -i PATH=... HOME=<empty folder> taskset -c 0,1 bash .ci/run` in a clean clone of commit "README on the CI sample", beside a read-only copy of the shared folder; the single-corner sample of an earlier commit took 4 min 21 s |
| `.ci/run` whole, at the review of the landed code | 47 min 34 s wall, of which the sample build 2671 s | `.ci/run` in a clean clone on two cores of a busy eight-core machine, commit "Decks refuse rise and fall thresholds that differ" |

## Against the plan

The plan put one direct corner at about 4,000 transients or 40 core-minutes, and the release at about six core-hours. The measured typical corner took about 5.3 core-hours for the seven cells, so a release of nine direct corners would take about 48 core-hours, or 24 hours on two cores, against the four hours allowed. The corners away from 0.70 V and 25 C were not measured and may cost more at 0.56 V. The largest costs are:

| cost | why |
|---|---|
| setup and hold | the constraint grid check grew the release index from 3 x 3 to 4 x 5 or 5 x 6 on every flip-flop and latch, and each added point is bisected at about 10 transients; the check itself costs two transients per check point and side state |
| SDFHx1 | six constrained groups, two of them (SE) with two side states, took 2230 s on six workers, about 40 % of the corner |
| the transient itself | about 1 s at most points, against the 0.6 s mean of the plan, because every run starts from the supply ramp and a clocked write and settles the output before the measured edge |

The release therefore needs a faster method before it can be run whole; until then the direct corners other than tt_0p70v_25c stand in `signoff/pending`. The CI sample, on its two-point constraint index and six fit corners, fits the CI budget of 60 minutes on two cores.
