# jig-orbit

jig-orbit characterises six ASAP7 sequential cells (R flavour) and the inverter INVx1 over supply and temperature with ngspice, on the kit's own transistor netlists, and writes the models that a timing flow reads: Liberty per corner, Verilog specify blocks, SPEF and SDF for a small flop-and-wire design, and a datasheet with plots. Every table value comes from the project's own ngspice runs.

## Set-up

Two commands do all the set-up. Each installs the Python packages it needs first.

| command | what it does |
|---|---|
| `make lib` | characterises the seven cells at the default corner (tt_0p70v_25c), writes `build/lib/jig_orbit_tt_0p70v_25c.lib` and the Verilog views `build/verilog/<cell>.v`, and checks every view against the library |
| `make check` | runs the test suite |

`make sample` builds the CI sample into `build/sample/`: DFFHQNx2 and INVx1 on a short constraint index, simulated at six corners, the scaling model fitted on them, tt_0p63v_125c predicted and checked by direct runs at sample points, and the libraries of tt_0p70v_25c and tt_0p63v_125c with their Verilog views. `-j` is taken from `JOBS` (default: the number of cores); each worker holds one libngspice instance.

## Required tools

| tool | used for |
|---|---|
| ngspice 45 with libngspice and KLU | every simulation, with the kit's BSIM-CMG OSDI model |
| OpenSTA (`sta`), Yosys and Icarus Verilog | reading the written Liberty and Verilog views |
| `signoff` | the project's sign-off of the written libraries |
| Python 3.11 | the package `jig_orbit` (numpy, liberty-parser, pytest) |

The kit is found through `$PDK_ROOT` (cell netlists, device models) and `$FLOW_HOME` (library header, cell LEF).

## Sign-off

`signoff run signoff/sample.toml` judges the CI sample and `signoff run signoff/jig-orbit.toml` the release libraries. Only the last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every part of the specification not built or not met yet, with its reason.

The files under `signoff/*.limits.toml` are locked copies and are never edited here.

## Layout

| path | holds |
|---|---|
| `jig_orbit/` | the Python package, one module per stage |
| `decks/` | SPICE deck templates |
| `config/` | corners, cells and table grids |
| `signoff/` | signoff configurations, locked limits, `pending` |
| `lib/` | the committed Liberty sample, compared with the rebuilt one by signoff |
| `reports/` | short committed reports, each naming its run |
| `doc/` | reference manual (`manual.rst`) and the design review table (`design_review.rst`) |
| `tests/` | pytest; `cases/` written here, `fixtures/` from elsewhere, `faults/` planted bugs |
