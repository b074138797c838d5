# Timed paths, SPEF and SDF of the flop-and-wire designs

Every wire value here comes from `tests/cases/wire_tech.lef`, whose figures are test inputs and not figures of the ASAP7 kit, because the kit's technology LEF gives no R or C. The M2 line of both designs is 200 um long, 8.889 kohm and 23.96 fF (Cg + 2 Cc, shielded by supply rails), and converged at 8 pi sections: the far-end delay behind the driver's Rs of 3.03 kohm into the capturing D pin moved by 0.05 % from 4 to 8 sections. Driven by a step, the converged ladder gives 80.64 ps against 0.38 RC = 80.93 ps of the distributed line (interconnect lecture notes, Delay, RC Line Models and Step Response), -0.36 % (`tests/test_wire.py`).

## Runs

| design | library | run |
|---|---|---|
| flop_wire_sample (two DFFHQNx2 over the line, INVx1 at the output) | CI sample, tt_0p70v_25c | `make sample`, run "local sample, timed paths of flop_wire_sample at tt_0p70v_25c" |
| flop_wire (DFFHQNx2 over the line into DFFLQx4, DHLx1 and DLLx3, ICGx2 from `clockgate`, SDFHx1 by name) | release, tt_0p70v_25c | `make design`, run "make design, timed paths of flop_wire at tt_0p70v_25c" |

## Paths

The path delay runs from the clock's 50 % crossing at the launching flop to the 50 % crossing at the capturing flop's D pin. ngspice runs both transistor-level flops with the SPEF's own ladder between them, on a shared clock of 40 ps slew. OpenSTA times the same netlist with the written Liberty and the SPEF.

| design | path | data edge | ngspice (ps) | OpenSTA (ps) | error |
|---|---|---|---|---|---|
| flop_wire_sample | `_3_` to `_2_` over line_m2 | rise | 191.70 | 185.01 | -3.49 % |
| flop_wire_sample | `_3_` to `_2_` over line_m2 | fall | 191.32 | 187.44 | -2.03 % |
| flop_wire | `_15_` to `_9_` over line_m2 | rise | 191.55 | 184.99 | -3.43 % |
| flop_wire | `_15_` to `_9_` over line_m2 | fall | 190.82 | 187.42 | -1.78 % |

Every path is within the 10 % gate. `.ci/run` on a clean clone of the commit "Flop-and-wire designs: LEF reader, pi ladders, SPEF, SDF, OpenSTA and timed paths in ngspice" gave the same sample figures to the last digit (run "ci sample build, timed paths of flop_wire_sample at tt_0p70v_25c").

## INTERCONNECT

The SDF carries OpenSTA's wire delay as INTERCONNECT. The same ngspice run gives the time from the near end's 50 % crossing to the far end's.

| design | data edge | ngspice (ps) | OpenSTA (ps) | error |
|---|---|---|---|---|
| flop_wire_sample | rise | 104.10 | 93.43 | -10.24 % |
| flop_wire_sample | fall | 98.33 | 91.61 | -6.84 % |
| flop_wire | rise | 103.91 | 93.41 | -10.11 % |
| flop_wire | fall | 97.95 | 91.58 | -6.50 % |

Both miss the 5 % bound, and the row `own:views:interconnect` stands in `signoff/pending`. OpenSTA's gate delay of the driver, at its effective capacitance, is 91.57 ps rising against 87.60 ps to the near end's crossing in ngspice, so the split between gate and wire differs more than their sum. The same chain on the sample design, run once with the line length changed in a copy of `config/wires.toml` (not kept), gave for the rising edge:

| length (um) | 25 | 50 | 100 | 200 | 300 |
|---|---|---|---|---|---|
| wire, OpenSTA against ngspice | +1.88 % | -1.95 % | -10.88 % | -10.24 % | -9.37 % |
| path, OpenSTA against ngspice | +0.60 % | +0.93 % | -0.96 % | -3.49 % | -4.78 % |

At 500 um the ngspice run stopped with a time step too small inside the capturing flop. With `set_delay_calculator arnoldi` in place of OpenSTA's default, the 200 um line gave +4.0 % (rise) and +14.4 % (fall) on the wire, so no calculator met 5 % on both edges.

## SDF against OpenSTA's write_sdf

IOPATH and SETUPHOLD values are looked up by this project in the Liberty tables at the slew and effective capacitance that OpenSTA reports. OpenSTA's own `write_sdf` of the same design agreed with every value, the largest difference being 0.000004 ps (INTERCONNECT `_3_/QN` to `_2_/D` fall, a SETUPHOLD hold of -36.92 ps, and in the release design a DLLx3 IOPATH). OpenSTA's `read_sdf` read both SDF files back with no warning. The capturing D pin sees a slew of about 310 ps, past the sample library's 80 ps constraint index, so its setup and hold there are linear extrapolations of the table.
