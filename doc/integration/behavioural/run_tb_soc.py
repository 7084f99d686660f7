#!/usr/bin/env python3
"""Run tb_soc (pll_ctrl on the behavioural pll_top) in Icarus at one corner and print its lock and frequency.

    build/venv/bin/python doc/integration/behavioural/run_tb_soc.py --corner ss --out build/behavioural/ss
"""

import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
CONTROLLER = ROOT / "rtl" / "pll_ctrl.sv"
CORNERS = ("tt", "ss", "ff")
DEFINES = {"tt": [], "ss": ["-DPLL_TOP_CORNER_SS"], "ff": ["-DPLL_TOP_CORNER_FF"]}
STEPS = (16, 12)
KEYS = {"lock_us": float, "first_ppm": float, "clk_out_hz": float, "ppm": float, "band": int, "icp": int, "held": int}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class RunFailed(RuntimeError):
    pass


def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunFailed(f"{tool} is not on PATH")


def compile_and_run(sources, out, defines=(), include=None, plusargs=(), name="sim"):
    """Build the sources with iverilog -g2012 and run them; returns the printed text. Any failure raises."""
    tools()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    image = out / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", *defines, "-o", str(image)]
    if include is not None:
        command += ["-I", str(include)]
    command += [str(source) for source in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    (out / f"{name}.build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.exists():
        raise RunFailed(f"iverilog failed ({built.returncode}): {(built.stdout + built.stderr).strip()[:2000]}")
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    (out / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RunFailed(f"vvp exited with {ran.returncode}: {(ran.stdout + ran.stderr).strip()[-2000:]}")
    return ran.stdout


def parse(text, corner):
    """{'corner', 'run', 'steps': {N: {key: value}}} from tb_soc's output; a line missing or garbled raises."""
    header = re.findall(r"^pll_top: corner (\w+), parameters of model bench run (\S+)$", text, re.MULTILINE)
    if len(header) != 1:
        raise RunFailed(f"expected one pll_top parameter line, found {len(header)}")
    if header[0][0] != corner:
        raise RunFailed(f"the model ran the {header[0][0]} parameters, not {corner}")
    steps = {}
    for line in text.splitlines():
        if not line.startswith("tb_soc: n = "):
            continue
        pairs = re.findall(rf"(\w+) = ({NUMBER})(?=\s|$)", line[len("tb_soc: "):])
        if " ".join(f"{key} = {value}" for key, value in pairs) != line[len("tb_soc: "):].strip():
            raise RunFailed(f"unreadable line: {line!r}")
        values = dict(pairs)
        if set(values) != {"n", *KEYS}:
            raise RunFailed(f"line without the expected figures: {line!r}")
        n = int(values["n"])
        if n in steps:
            raise RunFailed(f"two lines for N = {n}")
        steps[n] = {key: kind(float(values[key])) for key, kind in KEYS.items()}
    if sorted(steps) != sorted(STEPS):
        raise RunFailed(f"lines for N = {sorted(steps)}, expected {list(STEPS)}")
    if not re.search(r"^tb_soc: done$", text, re.MULTILINE):
        raise RunFailed("tb_soc did not finish")
    return {"corner": corner, "run": header[0][1], "steps": steps}


def run(corner, out, folder=HERE):
    """tb_soc at one corner, with pll_top and its includes taken from folder."""
    if corner not in CORNERS:
        raise RunFailed(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    folder = Path(folder)
    sources = [folder / "tb_soc.sv", folder / "pll_top.sv", CONTROLLER]
    text = compile_and_run(sources, out, DEFINES[corner], include=folder, name="tb_soc")
    return parse(text, corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--out", required=True, help="folder for the build, the log and results.json")
    arguments = parser.parse_args()
    try:
        result = run(arguments.corner, arguments.out)
    except RunFailed as error:
        sys.exit(f"run_tb_soc.py: {error}")
    for n, figures in result["steps"].items():
        print(f"{arguments.corner} N = {n}: lock after {figures['lock_us']:.3f} us in band {figures['band']}, "
              f"clk_out {figures['clk_out_hz'] / 1e9:.6f} GHz ({figures['ppm']:+.2f} ppm; "
              f"{figures['first_ppm']:+.1f} ppm over the first 300 ns after lock)")
    (Path(arguments.out) / "results.json").write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    main()
