import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "divider_output_low.patch"
CORNER = "tt_0p70v_25c"
CONFIG = """include = "signoff/pll.limits.toml"

[library]
cells = ["div2", "divm"]
schematic = "cells/{cell}.sp"
reason = "the divider ratio bench alone"

[spice]
options = "method=trap"

[[bench]]
name = "divider_ratio"
deck = "benches/divider_ratio.sp"
"""


def ratio_bench(folder, patched):
    """The ratio bench at m = 7 alone, run by signoff in a copy of the files it needs."""
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        pytest.fail("signoff and ngspice are needed to run the divider ratio bench")
    for name in ("cells", "signoff"):
        shutil.copytree(ROOT / name, folder / name)
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "divider_ratio.sp", folder / "benches")
    if patched:
        subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder, check=True, capture_output=True)

    # one ratio keeps the test short
    deck = folder / "benches" / "divider_ratio.sp"
    text = deck.read_text()
    assert "foreach m 3 4 5 6 7\n" in text
    deck.write_text(text.replace("foreach m 3 4 5 6 7\n", "foreach m 7\n").replace("if good lt 5\n", "if good lt 1\n"))
    (folder / "signoff" / "test.toml").write_text(CONFIG)
    done = subprocess.run(["signoff", "sim", "signoff/test.toml", "divider_ratio", "--corner", CORNER],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    log = folder / "build" / "signoff" / "test.sim.divider_ratio" / "spec" / "divider_ratio" / CORNER / "run.log"
    return done, log.read_text() if log.exists() else ""


def test_ratio_bench_passes_a_working_divider(tmp_path):
    done, log = ratio_bench(tmp_path, patched=False)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"divider_ratio {CORNER}: " in done.stdout
    assert "not measured" not in done.stdout and "exited with" not in done.stdout
    period = float(re.search(r"(?m)^period_ps_m7 = (\S+)", log)[1])
    assert period == pytest.approx(16e12 / 4.8e9, abs=0.5)


def test_ratio_bench_fails_with_the_output_held_low(tmp_path):
    done, log = ratio_bench(tmp_path, patched=True)
    assert "rises_m7 = 0" in log
    assert "period_ps_m7" not in log
    assert done.returncode != 0
    assert "period_ps_m7" not in done.stdout
