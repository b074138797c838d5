import argparse
import json
import sys
import time
from pathlib import Path

from ..engine import cells, config, kit, spice
from . import index, run, stimulus


def extremes(names):
    """The fit corners at the lowest supply and temperature and at the highest, where the indices are refined."""
    table = config.corners()[0]
    if missing := [name for name in names if name not in table]:
        raise config.ConfigError(f"no corner {missing[0]} in the corner list")
    found = [table[name] for name in names]
    if not found:
        raise config.ConfigError("no fit corners given")
    picked = []
    for vdd, temp in ((min(corner.vdd for corner in found), min(corner.temp for corner in found)),
                      (max(corner.vdd for corner in found), max(corner.temp for corner in found))):
        matches = [corner.name for corner in found if (corner.vdd, corner.temp) == (vdd, temp)]
        if not matches:
            raise config.ConfigError(f"the fit corners {', '.join(names)} have none at {vdd:g} V and {temp:g} C, so there is no "
                                     "extreme corner to refine the indices at")
        picked.append(matches[0])
    return list(dict.fromkeys(picked))


class CornerBuild:
    """One cell at one corner, with every table point run so far."""

    def __init__(self, name, cell, corner, header, grid, jobs):
        self.name, self.cell, self.corner, self.header, self.grid, self.jobs = name, cell, corner, header, grid, jobs
        self.arcs = [run.ArcBuild(name, number, arc, corner, header, jobs, grid["delay_slew"], run.loads_for(cell, grid))
                     for number, arc in enumerate(cells.arcs(cell))]
        light = min(build.loads[0] for build in self.arcs)
        self.groups = [run.GroupBuild(name, check, corner, header, light, grid["constraint_slew"], grid["constraint_slew"])
                       for check in cells.checks(cell)]
        self.seconds = 0.0

    def _pairs(self, joined):
        pairs = [(build, (shared["index_1"], shared["index_2"])) for build, shared in zip(self.arcs, joined["arcs"])]
        for build in self.groups:
            shared = joined["constraints"][build.key]
            pairs.append((build, (shared["index_1"], shared["index_2"])))
        return pairs

    def _widen(self, joined):
        for build, index in self._pairs(joined):
            build.extend(index)

    def settle(self, joined=None):
        """Refinement from the profile's indices or, given `joined`, a build on those indices that grows them where a check misses."""
        started = time.monotonic()
        if joined:
            self._widen(joined)
        run.settle_arcs(self.arcs, run.REFINE_ROUNDS)
        run.settle_groups(self.name, self.groups, self.jobs, run.CONSTRAINT_ROUNDS)
        self.seconds += time.monotonic() - started

    def catch_up(self, joined):
        """The rows and columns that the joined indices gained after this corner was built, run without a new check."""
        started = time.monotonic()
        moved = [build for build, index in self._pairs(joined) if build.index != index]
        self._widen(joined)
        for build in self.arcs:
            if build in moved:
                build.fill()
                build.history.append({"slews": list(build.slews), "loads": list(build.loads), "extended": True})
        groups = [build for build in self.groups if build in moved]
        run.fill_groups(self.name, groups, self.jobs)
        for build in groups:
            build.history.append({"data_index": list(build.data), "clock_index": list(build.clock), "extended": True})
        self.seconds += time.monotonic() - started

    def outline(self):
        """The indices in the form of a results file, as jig_orbit.tables.index joins them."""
        return {"cell": self.name, "corner": {"name": self.corner.name},
                "arcs": [{"related_pin": build.arc.related_pin, "pin": build.arc.pin, "index_1": build.slews, "index_2": build.loads}
                         for build in self.arcs],
                "constraints": [{"pin": build.check.pin, "timing_type": build.check.timing_type, "index_1": build.data, "index_2": build.clock}
                                for build in self.groups]}

    def result(self):
        started = time.monotonic()
        arcs = [build.entry() for build in self.arcs]
        pins = run.pin_entries(self.name, self.cell, self.corner, self.header, self.grid, arcs, self.jobs)
        self.seconds += time.monotonic() - started
        return run.cell_result(self.name, self.cell, self.corner, arcs, [build.entry() for build in self.groups], pins, self.seconds)


def build_cell(name, fit, grid, jobs):
    """The cell's results at every fit corner, all on one set of indices."""
    cell = config.cell(name)
    header = tuple(kit.read_header().items())
    corners = [config.corner(corner) for corner in fit]
    builds = {corner.name: CornerBuild(name, cell, corner, header, grid, jobs) for corner in corners}

    # refinement at the two extreme corners
    ends = extremes(fit)
    for end in ends:
        builds[end].settle()
    joined = index.union([builds[end].outline() for end in ends])

    # every fit corner on the joined indices, which grow where a check misses; the searches are centred on the
    # corner built before, and from the third corner built on the model of all of them
    nominal = (dict(header)["nom_voltage"], dict(header)["nom_temperature"])
    built = list(ends)
    for corner in corners:
        others = [name for name in built if name != corner.name]
        if others:
            centres = run.model_centres([(builds[name].corner, [build.entry() for build in builds[name].groups]) for name in others],
                                        corner, nominal)
            for build in builds[corner.name].groups:
                build.centres = centres.get((build.check.pin, build.check.kind), {})
        builds[corner.name].settle(joined)
        joined = index.union([build.outline() for build in builds.values()])
        built = [name for name in built if name != corner.name] + [corner.name]

    # corners built before the last growth
    for corner in corners:
        builds[corner.name].catch_up(joined)
    return {corner.name: builds[corner.name].result() for corner in corners}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.tables.corners", description="characterise a cell at every fit corner on shared indices")
    parser.add_argument("--profile", choices=("sample", "release"), default="release")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--fit", nargs="+", help="the fit corners; by default the profile's list in config/corners.toml")
    parser.add_argument("--out", required=True, help="folder for <corner>/<cell>.json")
    parser.add_argument("-j", "--jobs", type=int)
    parser.add_argument("--run", default="", help="name of the run, written into the results")
    args = parser.parse_args(argv)
    try:
        # every input is checked before the first run, and the out folder is made only for a result
        _, fit, sample_fit = config.corners()
        names = args.fit or (sample_fit if args.profile == "sample" else fit)
        if len(set(names)) != len(names):
            raise config.ConfigError(f"a fit corner is given twice in {', '.join(names)}")
        extremes(names)
        grid = run.profile(args.profile)
        config.cell(args.cell)
        kit.check_inputs([args.cell])
        out = Path(args.out).resolve()
        for folder in [out] + [out / name for name in names]:
            if folder.exists() and not folder.is_dir():
                raise config.ConfigError(f"{folder} is a file, not a folder for the results")
        results = build_cell(args.cell, names, grid, args.jobs)
        for name, result in results.items():
            result["run"] = args.run or f"jig_orbit.tables.corners --profile {args.profile} --cell {args.cell}"
            folder = out / name
            folder.mkdir(parents=True, exist_ok=True)
            temporary = folder / f"{args.cell}.json.tmp"
            temporary.write_text(json.dumps(result, indent=1))
            temporary.replace(folder / f"{args.cell}.json")
            print(f"{args.cell} at {name}: {result['seconds']} s", file=sys.stderr)
    except (config.ConfigError, kit.KitError, stimulus.CharacterizeError, spice.SpiceError, index.UnionError) as error:
        print(f"jig_orbit.tables.corners: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"jig_orbit.tables.corners: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
