#!/usr/bin/env python3
"""Parameter sets of the logic bench"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nitka import model  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def find(source, corner):
    """The newest params.json of the model bench at corner under source, or source itself if it is one."""
    source = Path(source)
    if source.is_file():
        return source
    found = [path for path in source.glob(f"**/model/{corner}/params.json") if path.parent.name == corner]
    if not found:
        raise SystemExit(f"no params.json of the model bench at {corner} under {source}")
    return max(found, key=lambda path: path.stat().st_mtime)


def copy(source, corner, target):
    params = model.load_params(source)
    if params["corner"] != corner:
        raise SystemExit(f"{source} holds corner {params['corner']}, not {corner}")
    params["generated"] = (f"by tools/params.py from the model bench at {corner} "
                           f"({params['vdd_v']:g} V, {params['temp_c']:g} C)")
    target.write_text(json.dumps(params, indent=1) + "\n")
    model.load_params(target)
    print(f"{corner}: {source} -> {target}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="signoff build folder, searched for each corner's run")
    parser.add_argument("target", type=Path, help="folder for params_tt.json, params_slow.json, params_fast.json")
    parser.add_argument("--run", nargs=2, action="append", metavar=("CORNER", "PARAMS_JSON"), default=[],
                        help="take this corner's set from this file instead")
    options = parser.parse_args()

    given = {corner: Path(path) for corner, path in options.run}
    unknown = set(given) - set(CORNERS)
    if unknown:
        parser.error(f"unknown corners: {', '.join(sorted(unknown))}")
    options.target.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        source = given.get(corner) or find(options.source, corner)
        copy(source, corner, options.target / f"params_{corner}.json")


if __name__ == "__main__":
    try:
        main()
    except model.ModelError as error:
        print(f"params: {error}", file=sys.stderr)
        sys.exit(1)
