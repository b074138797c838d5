import argparse
import sys
from pathlib import Path

from ..engine import config, jsonfile, kit
from . import write

VERDICT_KEYS = ("cell", "corner", "written", "stage", "reason", "table")


class ReleaseError(Exception):
    pass


def _read(path):
    return jsonfile.read_object(path, ReleaseError)


def read_verdict(path, corner_name):
    verdict = _read(path)
    if missing := [key for key in VERDICT_KEYS if key not in verdict]:
        raise ReleaseError(f"{path}: no {missing[0]}, so not a verdict of jig_orbit.model.judge")
    if not isinstance(verdict["corner"], dict) or verdict["corner"].get("name") != corner_name:
        raise ReleaseError(f"{path}: a verdict at {verdict['corner']!r}, not at {corner_name}")
    if not isinstance(verdict["written"], bool):
        raise ReleaseError(f"{path}: written is {verdict['written']!r}, not true or false")
    return verdict


def merge(corner, out, tables=(), verdicts=(), header=None):
    """The corner's library from the cells that pass, and its summary: which cells were written and which left out, with why.
    A direct corner gives its tables; a predicted one its verdicts. With no cell to write, no library is written."""
    if bool(tables) == bool(verdicts):
        raise ReleaseError(f"{corner.name}: give either the tables of a direct corner or the verdicts of a predicted one")
    out = Path(out)
    entries = []
    for path in tables:
        data = config.read_results(path)
        if data["corner"]["name"] != corner.name:
            raise ReleaseError(f"{path}: its tables are for {data['corner']['name']}, not {corner.name}")
        entries.append({"cell": data["cell"], "written": True, "stage": "direct", "table": str(path), "reason": "simulated directly"})
    for path in verdicts:
        verdict = read_verdict(path, corner.name)
        entry = {key: verdict[key] for key in ("cell", "written", "stage", "table", "reason")}
        if "direct" in verdict:
            entry["direct"] = verdict["direct"]
        entries.append(entry)
    names = [entry["cell"] for entry in entries]
    if len(set(names)) != len(names):
        raise ReleaseError(f"{corner.name}: a cell is given twice in {', '.join(names)}")
    fragments = [(out.parent / corner.name / f"{entry['cell']}.lib", write.fragment_text(entry["table"]))
                 for entry in entries if entry["written"]]
    library = write.library_text(corner.name, fragments, header) if fragments else None
    summary = config.marked({"corner": {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp},
                      "library": str(out) if fragments else None, "cells": entries}, corner)

    # nothing is written before every table and verdict has been read and every fragment made
    for path, text in fragments:
        write._write(path, text)
    if library:
        write._write(out, library)
    elif out.exists():
        try:
            out.unlink()
        except OSError as error:
            raise ReleaseError(f"{out}: cannot be removed ({error.strerror})") from None
    jsonfile.write(out.with_suffix(".json"), summary, ReleaseError)
    return summary


def rows(summaries, cells, not_run="not characterised in this release run"):
    """Pending rows for every cell of `cells` that a corner's summary does not write, and for a corner with no library."""
    lines = []
    for summary in summaries:
        name = summary["corner"]["name"]
        by_cell = {entry["cell"]: entry for entry in summary["cells"]}
        # a corner without a library is one row, since signoff judges none of its cells
        if not summary["library"]:
            reasons = [f"{cell} " + (f"left out by the {by_cell[cell]['stage']}: {by_cell[cell]['reason']}" if cell in by_cell else not_run)
                       for cell in cells]
            lines.append(f"jig-orbit:liberty:{name}/present  no cell of this predicted corner passed, so no library is written: "
                         + "; ".join(reasons))
            continue
        for cell in cells:
            entry = by_cell.get(cell)
            if entry is None:
                lines.append(f"jig-orbit:liberty:{cell}/{name}/present  {not_run}")
            elif not entry["written"]:
                lines.append(f"jig-orbit:liberty:{cell}/{name}/present  left out by the {entry['stage']}: {entry['reason']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.views.release", description="merge and list the release corners")
    commands = parser.add_subparsers(dest="command", required=True)
    many = commands.add_parser("merge", help="write a corner's library from the cells that pass, and its summary")
    many.add_argument("corner")
    many.add_argument("out", help="the library to write; its summary goes beside it as .json")
    many.add_argument("--tables", nargs="+", default=[], help="the cells' tables at a direct corner")
    many.add_argument("--verdicts", nargs="+", default=[], help="the cells' verdicts at a predicted corner")
    listed = commands.add_parser("rows", help="print the pending rows of the cells and corners that are not written")
    listed.add_argument("summaries", nargs="+")
    listed.add_argument("--cells", nargs="+", required=True, help="every cell of the release")
    listed.add_argument("--not-run", default="not characterised in this release run", help="the reason given for a cell that was not built")
    args = parser.parse_args(argv)
    try:
        if args.command == "merge":
            corner = config.corner(args.corner)
            summary = merge(corner, args.out, args.tables, args.verdicts, kit.read_header())
            written = [entry["cell"] for entry in summary["cells"] if entry["written"]]
            print(f"{corner.name}: {len(written)} of {len(summary['cells'])} cells written"
                  + ("" if summary["library"] else ", so no library"), file=sys.stderr)
        else:
            summaries = []
            for path in args.summaries:
                summary = _read(path)
                if not isinstance(summary.get("corner"), dict) or "library" not in summary or not isinstance(summary.get("cells"), list):
                    raise ReleaseError(f"{path}: not a corner summary of jig_orbit.views.release merge")
                summaries.append(summary)
            print("\n".join(rows(summaries, args.cells, args.not_run)))
    except (ReleaseError, config.ConfigError, kit.KitError, write.WriteError) as error:
        print(f"jig_orbit.views.release: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"jig_orbit.views.release: a table or report has no {error.args[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
