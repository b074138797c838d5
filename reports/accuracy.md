# Accuracy at the typical corner

The release library of all seven cells at tt_0p70v_25c (`make lib`, release index, run named "make lib, all cells at tt_0p70v_25c", on the commit "Delay lead four times the window guess, by load alone") was judged by `signoff run signoff/jig-orbit.toml` (signoff 1.6c), which passed the liberty, logic, arcs, reference and rebuilt checks at this corner. The table below was printed by `python3 -m jig_orbit.accuracy build/signoff/jig-orbit/report.json build/signoff/jig-orbit/models/reference.tt_0p70v_25c.csv tt_0p70v_25c` from that run.

Errors against the kit are those of every table entry that the kit also has (delays and slews in %, setup and hold in ps, own value less the kit's). Errors against ngspice are those of signoff's own runs at one grid point, one point between grid points and any sharp bend of each table, taking the farther of signoff's runs. Setup and hold are not a number in signoff's report: at one point of each table the cell must store at the limit plus 2 ps and be disturbed 30 % short of it.

| arc class | kit median | kit worst | worst against signoff's ngspice | signoff items |
|---|---|---|---|---|
| clock to output | +3.94 % | +13.02 % | +3.06 % | 40 compared |
| transparent D to Q | +2.91 % | +14.11 % | +3.43 % | 16 compared |
| clock to gated clock | +2.70 % | +16.72 % | +3.27 % | 8 compared |
| inverter | +0.46 % | +23.35 % | -1.09 % | 8 compared |
| setup | -1.18 ps | +14.18 ps | not a number: signoff judges store or lose | 18 passed, 0 failed |
| hold | -2.44 ps | -47.46 ps | not a number: signoff judges store or lose | 18 passed, 0 failed |

The signoff median against the kit was 3.55 % for delays and slews (limit 25 %, over 2084 entries, SDFHx1 furthest at 4.12 %) and 14.7 % for setup and hold, which signoff reports without a limit. The kit's constraints come from another definition of setup and hold, so the worst constraint differences (+14.18 ps on ICGx2 ENA setup, -47.46 ps on ICGx2 SE hold) compare two criteria rather than two simulations. The project's own criterion is checked against a second simulation in `tests/test_constraints.py` and between index points by the constraint grid check.

Other corners are not built yet and stand in `signoff/pending`.
