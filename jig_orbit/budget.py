import argparse
import sys
import tempfile
import time

from . import cells, characterize, config, decks, kit, spice


def slowest(cell_name="DFFHQNx2_ASAP7_75t_R", corner_name="tt_0p56v_m40c", slew=320.0):
    """Seconds of one clock-to-output transient per output edge at the slowest point, simulated afresh."""
    corner, header, cell = config.corner(corner_name), kit.read_header(), config.cell(cell_name)
    load = max(config.grids()["delay"]["load_x3_x4" if cell.get("loads") in ("x3", "x4") else "load"])
    with tempfile.TemporaryDirectory() as folder:
        runner = spice.Runner(f"{folder}/run", f"{folder}/cache")
        runner.load(decks.render("edge", cell_name, corner, header, cells.inputs(cell), cells.outputs(cell)), "budget")
        # the engine start and the deck parse are left out of the timing
        runner._engine()
        found = []
        for edge in ("rise", "fall"):
            build = lambda lead: characterize.clocked_sequence(cell, corner, header, slew, edge, lead)
            runs, started = runner.runs, time.monotonic()
            delay, out_slew, window = characterize.measure_edge(runner, f"slowest {edge}", build, corner, header, slew, load,
                                                                cell["output"], 1500.0)
            found.append((edge, time.monotonic() - started, runner.runs - runs, delay, out_slew, window))
    return load, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.budget", description="time one transient at the slowest point")
    parser.add_argument("--cell", default="DFFHQNx2_ASAP7_75t_R")
    parser.add_argument("--corner", default="tt_0p56v_m40c")
    args = parser.parse_args(argv)
    load, found = slowest(args.cell, args.corner)
    for edge, seconds, runs, delay, out_slew, window in found:
        print(f"{args.cell} at {args.corner}, 320 ps, {load:g} fF, output {edge}: {seconds:.2f} s for {runs} transient(s), "
              f"delay {delay:.1f} ps, slew {out_slew:.1f} ps, window {window:.0f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
