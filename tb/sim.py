"""Build pll_ctrl in Icarus and run one cocotb module on it."""

import json
import shutil
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "pll_ctrl.sv"]


class SimulatorMissing(RuntimeError):
    pass


def simulate(module, folder, env):
    """Run tb/<module>.py on pll_ctrl in folder; returns the JSON the module wrote."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulatorMissing(f"{tool} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="pll_ctrl", build_dir=folder / "build", timescale=("1ps", "1fs"),
                 always=True, log_file=folder / "build.log")
    environment = {"LOGIC_RESULTS": str(results), "PYTHONDONTWRITEBYTECODE": "1", **env}
    runner.test(hdl_toplevel="pll_ctrl", test_module=module, test_dir=ROOT / "tb", build_dir=folder / "build",
                extra_env=environment, results_xml=str(folder / "results.xml"), log_file=folder / "sim.log",
                timescale=("1ps", "1fs"))
    if not results.exists():
        raise SimulatorMissing(f"the {module} run wrote no results; see {folder / 'sim.log'}")
    return json.loads(results.read_text())
