#!/usr/bin/env python3
"""Write pohaku_loop/corners.json from model/parameters/ and the pump codes that pll_ctrl sets in Icarus."""

import argparse
import json
import re
import sys
from pathlib import Path
from types import SimpleNamespace

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import loop_model  # noqa: E402
import model_bench  # noqa: E402
from pll import SimulationFailed  # noqa: E402
from startup_timing import source_commit  # noqa: E402

OUT = HERE / "pohaku_loop" / "corners.json"


def read_parameter_file(path, key):
    """One corner's file from model/save_parameters.py: its corner name, run and LoopParameters."""
    data, params = loop_model.read_parameters(path)
    for field in ("generated", "command", "figures"):
        if not isinstance(data.get(field), str):
            raise ValueError(f"{path} does not name its {field}")
    match = re.search(r"--corner (\S+)", data["command"])
    if not match or match[1].split("_")[0] != key:
        raise ValueError(f"{path}: the command {data['command']!r} is not a run of the {key} corner")
    if params.corner != key:
        raise ValueError(f"{path} holds the parameters of corner {params.corner!r}")
    return {"corner": match[1], "command": data["command"], "run": data["run"], "figures": data["figures"],
            "parameters": json.loads(params.to_json())}


def corner_set(folder, work):
    corners = {key: read_parameter_file(Path(folder) / f"{key}.json", key) for key in loop_model.CORNERS}
    work.mkdir(parents=True, exist_ok=True)
    codes = model_bench.pump_codes(SimpleNamespace(folder=work, cpu=0.0))
    table = {str(n): [codes[(n, band)] for band in range(loop_model.BANDS)] for n in model_bench.N_VALUES}
    sources = ", ".join(f"{key}.json" for key in corners)
    return {
        "generated": f"by doc/integration/package_corners.py from model/parameters/ ({sources}) and the pump_codes "
                     "case of tb/run.py on rtl/pll_ctrl.sv in Icarus; do not edit",
        "commit": source_commit(),
        "pump_codes_note": "icp in use in auto mode at scale 16, {N: [band 0 to 7]}",
        "pump_codes": table,
        "corners": corners,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=str(loop_model.PARAMETER_FOLDER), help="folder of tt/ss/ff.json")
    parser.add_argument("--work", default=str(ROOT / "build" / "work" / "integration" / "pump_codes"),
                        help="folder for the Icarus run")
    parser.add_argument("--out", default=str(OUT))
    arguments = parser.parse_args()
    try:
        data = corner_set(arguments.parameters, Path(arguments.work))
    except (ValueError, SimulationFailed) as error:
        sys.exit(f"package_corners.py: {error}")
    Path(arguments.out).write_text(json.dumps(data, indent=1) + "\n")
    print(f"{arguments.out}: corners {', '.join(data['corners'])}, {data['commit']}")


if __name__ == "__main__":
    main()
