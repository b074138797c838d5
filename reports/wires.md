# Wire figures against direct coupled runs

Every wire figure here is made from the test LEF `tests/cases/wire_tech.lef`, because the kit's technology LEF gives no R or C. Its values are test inputs, not figures of the ASAP7 kit:

| layer | R (ohm/um) | Cg (fF/um) | Cc to each neighbour (fF/um) |
|---|---|---|---|
| M2 | 44.4 | 0.0198 | 0.05 |
| M3 | 38.9 | 0.018 | 0.045 |

The reduced model drives the victim of three coupled lines with a Thevenin model of the cell (a ramp behind a resistance, fitted to the cell's delay and transition tables at the effective capacitance that the line presents), and the neighbours with that of INVx1. A held neighbour sits behind INVx1's on-resistance, 2.00 kohm low and 2.76 kohm high at tt_0p70v_25c (DC runs). The direct coupled run replaces both by the transistor-level cells, with the neighbours' inputs timed so that their near-end crossings meet the victim's. Delay runs from the related pin's 50 % crossing to the victim's far-end 50 % crossing, at 40 ps input slew, with the D pin of DFFHQNx2 (0.545 fF) at every far end. Every line converged at 8 pi sections.

## Fixed sample at tt_0p70v_25c

Run "make datasheet, direct coupled runs at tt_0p70v_25c" (`jig_orbit.wires.crosstalk sample` on the typical-corner library): every output arc and edge of DFFHQNx2 and INVx1, and CLK to Q or QN of DFFLQx4, DHLx1, DLLx3, SDFHx1 and CLK to GCLK of ICGx2, at 10, 100 and 500 um, on M2 and M3, in all three patterns, 252 points.

| pattern | layer | points | missed | worst delay error | worst slew error |
|---|---|---|---|---|---|
| in-phase | M2 | 42 | 19 | +5.38 % (ICGx2 fall, 500 um) | +10.88 % (SDFHx1 fall, 500 um) |
| in-phase | M3 | 42 | 16 | +5.77 % (ICGx2 fall, 500 um) | +11.80 % (SDFHx1 fall, 500 um) |
| quiet | M2 | 42 | 27 | +7.15 % (DHLx1 fall, 500 um) | +21.84 % (DLLx3 fall, 100 um) |
| quiet | M3 | 42 | 27 | +7.36 % (DHLx1 fall, 500 um) | +23.24 % (DLLx3 fall, 100 um) |
| out-of-phase | M2 | 42 | 33 | +8.27 % (ICGx2 fall, 100 um) | +18.77 % (INVx1 fall, 100 um) |
| out-of-phase | M3 | 42 | 31 | +6.96 % (ICGx2 fall, 100 um) | +18.46 % (INVx1 fall, 100 um) |

By length, 17 of 84 points miss at 10 um, 60 at 100 um and 76 at 500 um. Delay alone is within 5 % at 214 of the 252 points. The reduced model is slow almost everywhere, and its slew is far off at 100 um. Its near end settles more slowly after 50 % than the cell's does: on a line, the cell's output resistance (about 2 to 2.8 kohm for INVx1) is below the 3.2 to 4.1 kohm that any fit to the lumped-load tables gives. So the Thevenin victim cannot reach 5 % on these lines. The fallback of the architecture, the transistor-level cell driving the victim at the direct corners, is not built. Every missed point is left out of the datasheet and stands by name in `signoff/pending`, with the summary row `own:figures:wire_coupled`.

## Maximum usable length

At a clock period of 1000 ps (the default of `make datasheet`), the out-of-phase far-end slew must stay at or under 333.3 ps. The reduced model's bounds, bisected to 0.5 um, lie between 127.6 um (SDFHx1, M2) and 183.0 um (DFFLQx4, M3), and each passes its own check 1 um either side. A direct coupled run at each bound (run "make datasheet, direct runs at the maximum usable length at tt_0p70v_25c") gave these errors of the reduced slew:

| cell | M2 bound, error | M3 bound, error |
|---|---|---|
| DFFHQNx2 | 148.6 um, +16.28 % | 166.5 um, +16.33 % |
| DFFLQx4 | 162.6 um, +6.36 % | 183.0 um, +8.98 % |
| DHLx1 | 127.9 um, +17.15 % | 142.8 um, +16.87 % |
| DLLx3 | 157.7 um, +12.06 % | 177.2 um, +12.16 % |
| ICGx2 | 151.3 um, +13.41 % | 169.9 um, +13.45 % |
| SDFHx1 | 127.6 um, -4.10 % | 142.5 um, -4.15 % |
| INVx1 | 127.9 um, +17.38 % | 143.1 um, +17.14 % |

Only the SDFHx1 bounds are within 5 %, so only they stand in the datasheet. The slow reduced slew makes every other bound short.

## Miller fault

`tests/faults/miller_factor.patch` sets the out-of-phase Miller factor of the reduced model to 1. Its check (`make sample-miller-check`) compares the reduced out-of-phase delay of DFFHQNx2 CLK to QN on 500 um of M2 with the direct run, within 5 %. There the direct out-of-phase delay is 1179 ps (rise) and 1144 ps (fall) against 538.1 and 523.1 ps quiet, a gap of +119.0 % and +118.8 %. On the clean code the reduced delay is +4.26 % and +3.94 % off, and under the patch -51.75 % and -51.40 %. The check compares delay only, because the clean reduced slew there is already 7.85 % off. A local copy of the project with the patch applied failed the check, and the clean tree passed it.

## CI sample

`make sample` runs DFFHQNx2 CLK to QN on M2 at 10 and 500 um in all three patterns, reduced and direct, on the CI sample library. Seven of its twelve points miss, by up to +10.63 % in slew (fall, 500 um, in-phase), and stand in `signoff/pending` under the sample scope.
