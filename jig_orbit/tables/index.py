import argparse
import json
import sys
from pathlib import Path

from ..engine import config


class UnionError(Exception):
    pass


def union(results):
    """One index per arc and per setup or hold group, the union of the refined indices of every corner."""
    if not results:
        raise UnionError("no corner results to join")
    names = {result["cell"] for result in results}
    if len(names) != 1:
        raise UnionError(f"results of several cells: {', '.join(sorted(names))}")
    arcs, constraints = None, {}
    for result in results:
        shape = [(arc["related_pin"], arc["pin"]) for arc in result["arcs"]]
        if arcs is None:
            arcs = [{"related_pin": related, "pin": pin, "index_1": set(), "index_2": set()} for related, pin in shape]
        elif shape != [(arc["related_pin"], arc["pin"]) for arc in arcs]:
            raise UnionError(f"{result['corner']['name']} has other arcs than the first corner")
        for arc, found in zip(arcs, result["arcs"]):
            arc["index_1"].update(found["index_1"])
            arc["index_2"].update(found["index_2"])
        for check in result["constraints"]:
            key = f"{check['pin']}/{check['timing_type'].split('_')[0]}"
            entry = constraints.setdefault(key, {"index_1": set(), "index_2": set()})
            entry["index_1"].update(check["index_1"])
            entry["index_2"].update(check["index_2"])
    return {"arcs": [arc | {"index_1": sorted(arc["index_1"]), "index_2": sorted(arc["index_2"])} for arc in arcs],
            "constraints": {key: {"index_1": sorted(entry["index_1"]), "index_2": sorted(entry["index_2"])}
                            for key, entry in constraints.items()},
            "corners": sorted(result["corner"]["name"] for result in results)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jig_orbit.tables.index", description="indices shared by every corner of a cell")
    parser.add_argument("out")
    parser.add_argument("results", nargs="+", help="a cell's results JSON at each corner")
    args = parser.parse_args(argv)
    try:
        results = [config.read_results(path) for path in args.results]
        found = union(results)
    except (config.ConfigError, UnionError) as error:
        print(f"jig_orbit.tables.index: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"jig_orbit.tables.index: an arc or check of {', '.join(args.results)} has no {error.args[0]}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_name(out.name + ".tmp").write_text(json.dumps({results[0]["cell"]: found}, indent=1))
    out.with_name(out.name + ".tmp").replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
