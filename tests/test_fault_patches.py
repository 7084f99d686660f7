"""Every planted fault of signoff/pll.toml applies to the tree as it stands, and says it is a deliberate test bug."""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())["fault"]


def test_the_faults_are_listed():
    assert len(FAULTS) >= 4


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_patch_applies_exactly(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_a_stale_patch_fails_the_check(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/rtl/pll_ctrl.sv\n+++ b/rtl/pll_ctrl.sv\n@@ -1,1 +1,1 @@\n-no such line in the RTL\n+nor this\n")
    done = subprocess.run(["git", "apply", "--check", str(stale)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
