#!/usr/bin/env python3
"""Run pll_ctrl around the loop model for a set of case files; print one line a case and write results.json."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_cases as cases  # noqa: E402
import sim  # noqa: E402


def run(case_paths, out, parameters=None):
    """Simulate every case; returns {name: result}. Raises CaseError for a bad case and SimulatorMissing
    when Icarus or cocotb cannot run."""
    paths = [Path(path).resolve() for path in case_paths]
    loaded = cases.load_all(paths)
    env = {"LOGIC_CASES": json.dumps([str(path) for path in paths])}
    if parameters is not None:
        parameters = Path(parameters).resolve()
        sys.path.insert(0, str(sim.ROOT / "model"))
        import loop_model
        loop_model.LoopParameters.from_json(parameters.read_text())
        env["LOGIC_PARAMETERS"] = str(parameters)
    results = sim.simulate("cocotb_cases", Path(out) / "cases", env)
    missing = [case.name for case in loaded if case.name not in results]
    if missing:
        raise sim.SimulatorMissing(f"the simulation stopped before the cases {missing}")
    return results


def line(name, result):
    text = f"case {name}: {'pass' if result['passed'] else 'fail'}"
    for key in ("lock_us", "relock_us"):
        if result.get(key) is not None:
            text += f" {key} = {result[key]:.3f}"
    return text + f" ({result['detail']})"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="LoopParameters JSON; without it each case takes its corner's nominal set")
    parser.add_argument("--case", action="append", required=True, help="case file, TOML or JSON")
    parser.add_argument("--out", required=True, help="folder for the run and results.json")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        results = run(arguments.case, out, arguments.parameters)
    except cases.CaseError as error:
        sys.exit(f"run.py: {error}")
    except (sim.SimulatorMissing, OSError, ValueError) as error:
        sys.exit(f"run.py: the logic simulation could not run: {error}")
    for name, result in results.items():
        print(line(name, result))
    (out / "results.json").write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    main()
