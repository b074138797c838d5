# jig-orbit

jig-orbit characterises six ASAP7 sequential cells of the R flavour (DFFHQNx2, DFFLQx4, DHLx1, DLLx3, ICGx2 and SDFHx1) and the inverter INVx1 with ngspice, on the kit's own transistor netlists, and writes Liberty libraries and Verilog views with specify blocks. Every table value comes from the project's own ngspice runs, or from a scaling model fitted to them and checked against further runs.

## What is built

| output | state |
|---|---|
| Liberty of all seven cells at tt_0p70v_25c | built by `make lib`; a copy is committed as `lib/jig_orbit_tt_0p70v_25c.lib` |
| Verilog views with specify blocks | built by `make lib`, checked value for value against the library |
| CI sample: DFFHQNx2 and INVx1 at six direct corners, with tt_0p63v_125c predicted by the scaling model | built by `make sample`; its tt_0p70v_25c library is committed as `lib/jig_orbit_sample_tt_0p70v_25c.lib` |
| driver impedance Rs with its two checks, the temperature inversion supply of every output arc, and a datasheet page per cell at tt_0p70v_25c | built by `make datasheet`; the DFFHQNx2 page is committed as `reports/datasheet/DFFHQNx2_ASAP7_75t_R.md` |
| the release: libraries of the nine direct corners and of the seven corners predicted by the scaling model, with held-out runs, Verilog views and signoff | built by `make release`; each cell left out of a corner stands in `signoff/pending` with its measured error, and SDFHx1 is not in the recorded run, whose SDFHx1 corners stopped at tt_0p70v_m40c on an ngspice abort (`reports/accuracy.md`, `reports/scaling.md`) |
| the flop-and-wire designs mapped by Yosys, their SPEF and SDF read by OpenSTA, and their timed paths run in ngspice | CI design by `make sample`, release design at tt_0p70v_25c by `make design`; wire values from the test LEF `tests/cases/wire_tech.lef`, because the kit's technology LEF gives no R or C (`reports/paths.md`) |
| wire figures: delay and far-end slew into three coupled M2 and M3 lines per neighbour pattern and the maximum usable length, by a reduced model checked against direct coupled runs | built by `make datasheet` at tt_0p70v_25c from the test LEF; the reduced model misses its direct runs at most points of the sample, which are left out and listed (`reports/wires.md`) |
| the datasheet's error histograms | not built yet |

Every part that is not built or not met yet stands in `signoff/pending` with its reason. The committed libraries in `lib/` can be read as they are, for example by `read_liberty` in OpenSTA or `read_liberty -lib` in Yosys.

## Set-up

Two commands do all the set-up. Each installs the Python packages that it needs first.

| command | what it does |
|---|---|
| `make lib` | characterises the seven cells at the default corner (tt_0p70v_25c), writes `build/lib/jig_orbit_tt_0p70v_25c.lib` and the Verilog views `build/verilog/<cell>.v`, and checks every view against the library |
| `make check` | runs the test suite |

`make release` builds every cell at the nine direct corners (one `jig_orbit.tables.corners` run per cell on indices shared by the corners), predicts the seven other corners by the scaling model, checks each predicted cell by direct runs at a fixed sample of grid points, writes `build/release/lib/jig_orbit_<corner>.lib` of the cells that pass with a summary of those left out, and runs `signoff run signoff/jig-orbit.toml`. `RELEASE_CELLS` narrows the cells. `make design` maps `design/flop_wire.v` onto the library of `make lib`, writes its SPEF and SDF under `build/design/<corner>/`, checks the SDF against OpenSTA and runs its timed paths in ngspice. `make datasheet` fits Rs on the library of `make lib`, runs its checks and the inversion search of every output arc, computes the wire figures of the reduced model with their direct coupled runs, and writes `build/datasheet/<cell>.md` with its plots. The maximum usable length is for the clock period `PERIOD` in ps (`make datasheet PERIOD=800`), 1000 ps by default. `make sample` builds the CI sample into `build/sample/`: DFFHQNx2 and INVx1 on a short constraint index, simulated at six corners, the scaling model fitted on them, tt_0p63v_125c predicted and checked by direct runs at sample points, the libraries of tt_0p70v_25c and tt_0p63v_125c with their Verilog views, Rs at both library corners with its checks, the inversion supply of DFFHQNx2 CLK to QN, the sample's datasheet pages, the reduced and direct wire figures of DFFHQNx2 CLK to QN on M2 at 10 and 500 um, and the CI design `design/flop_wire_sample.v` with its SPEF, SDF and timed paths. `-j` is taken from `JOBS` (default: the number of cores), and each worker holds one libngspice instance. `.ci/run` runs the tests, builds the sample afresh and signs it off.

The run times below come from `reports/budget.md`, which names each run.

| command | time |
|---|---|
| `make lib` | about 1.6 core-hours: 50.0 min on two cores of an otherwise idle machine for the seven cells (`python3 -m jig_orbit.tables.budget corner`, commit "Scan flop checks: D and SI searched with the other data pin low and high, the larger kept") |
| `make datasheet` | Rs and inversion: 5 min 34 s on two cores from an empty cache, 0.173 core-hours, after `make lib`; wire figures of all seven cells: 513 s on four cores, about 0.5 core-hours, and the direct coupled sample 3 min 13 s on six cores, about 0.25 core-hours (`reports/budget.md`) |
| `make sample` | 23 min 53 s on two cores, inside `.ci/run`, while the other six cores were busy |
| `.ci/run` | 31 min 41 s on two cores, while the other six cores were busy |

## Required tools and kit

| tool | version used | used for |
|---|---|---|
| ngspice with libngspice and KLU | 45 | every simulation, with the kit's BSIM-CMG OSDI model |
| OpenSTA (`sta`) | 3.1.0 | reading the written Liberty, SPEF and SDF, effective capacitance, wire and path delays |
| Yosys | 0.69 | reading the written Liberty and the Verilog views, mapping the flop-and-wire designs |
| Icarus Verilog (`iverilog`) | 13.0 | compiling the Verilog views with `-gspecify` |
| `signoff` | the machine's | the project's sign-off of the written libraries |
| Python | 3.11 | the package `jig_orbit` (numpy, liberty-parser, matplotlib, pytest) |
| GNU make and patch | | the build and the planted faults |

The kit is found through two variables:

| file | path |
|---|---|
| cell netlists | `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp` |
| device models | `$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm` and `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi` |
| library header (nominal supply, thresholds, units) | `$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib` |
| cell abstracts (area) | `$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef` |

The shared folder of the team must sit read-only beside the checkout as `../shared`, because `signoff` compares the locked files under `signoff/` with `../shared/lock`.

## Sign-off

`signoff` is a tool that the project needs. `signoff run signoff/sample.toml` judges the CI sample, and `signoff run signoff/jig-orbit.toml` the release libraries. Only the last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The files `signoff/*.limits.toml` are locked copies and are never edited here.

## Layout

| path | holds |
|---|---|
| `jig_orbit/` | the Python package, one subpackage per stage: `engine`, `tables`, `model`, `views`, `wires` and `figures`, each importing only those before it (reference manual, Package) |
| `decks/` | SPICE deck templates |
| `design/` | the flop-and-wire RTL and the inverter map of the Yosys flow |
| `sta/` | OpenSTA Tcl and the SDC of the designs |
| `config/` | corners, cells, table grids and the lines of the designs |
| `signoff/` | signoff configurations, locked limits, `pending` |
| `lib/` | the committed Liberty samples: the CI sample's typical corner and the release's predicted tt_0p63v_25c, compared with the rebuilt ones by signoff, the typical corner of `make lib`, which the tests read, and the SDFHx1 Verilog view written from the same run |
| `reports/` | short committed reports, each naming its run |
| `doc/` | reference manual (`manual.rst`) and the design review table (`design_review.rst`) |
| `tests/` | pytest; `cases/` holds inputs written here and `faults/` the planted bugs |
