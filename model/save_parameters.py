#!/usr/bin/env python3
"""Copy the loop parameters of model bench runs into model/parameters/, the sets that loop_model.nominal() loads.

    build/venv/bin/python model/save_parameters.py RUN_FOLDER [RUN_FOLDER ...]

Each folder is a model bench run (`signoff sim signoff/pll.toml model --corner C`) holding loop_parameters.json
and command.log. The file written for a corner names its generator, the run folder and the bench's figures.
"""

import argparse
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loop_model  # noqa: E402

ROOT = HERE.parent
FIGURES = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "lock_us", "relock_us", "analog_area_um2")


def figures(folder):
    """The bench's printed figures (name = number) from its command.log."""
    try:
        lines = (folder / "command.log").read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{folder}: no command.log ({error.strerror})") from None
    found = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match and match[1] in FIGURES:
            found[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{folder}/command.log: the model bench printed no {', '.join(missing)}")
    return ", ".join(f"{name} = {found[name]:g}" for name in FIGURES)


def corner_name(folder, key):
    """The full corner: signoff's run folder is named after it; a copied folder keeps signoff.log."""
    if folder.name.split("_")[0] == key and "_" in folder.name:
        return folder.name
    try:
        for line in (folder / "signoff.log").read_text().splitlines():
            words = line.split()
            if len(words) > 1 and words[0] == "model" and words[1].split("_")[0] == key:
                return words[1].rstrip(":")
    except OSError:
        pass
    raise ValueError(f"{folder}: neither the folder's name nor a signoff.log names the {key} corner")


def record(folder):
    """The file contents for one run: its provenance and the LoopParameters."""
    folder = Path(folder).resolve()
    try:
        text = (folder / "loop_parameters.json").read_text()
    except OSError as error:
        raise ValueError(f"{folder}: no loop_parameters.json ({error.strerror})") from None
    params = loop_model.LoopParameters.from_json(text)
    corner = corner_name(folder, params.corner)
    line = figures(folder)
    try:
        run = str(folder.relative_to(ROOT))
    except ValueError:
        run = str(folder)
    return params.corner, {
        "generated": "by model/save_parameters.py; do not edit",
        "command": f"signoff sim signoff/pll.toml model --corner {corner}",
        "run": run,
        "figures": line,
        "parameters": json.loads(params.to_json()),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="+", help="model bench run folders")
    parser.add_argument("--out", default=str(loop_model.PARAMETER_FOLDER), help="folder of the corner files")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        records = [record(folder) for folder in arguments.runs]
    except ValueError as error:
        sys.exit(f"save_parameters.py: {error}")
    corners = [corner for corner, _ in records]
    if len(set(corners)) != len(corners):
        sys.exit(f"save_parameters.py: two runs of one corner among {corners}")
    for corner, data in records:
        path = out / f"{corner}.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        print(f"{path}: {data['run']} ({data['figures']})")


if __name__ == "__main__":
    main()
