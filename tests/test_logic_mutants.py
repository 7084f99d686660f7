"""Each mutant of pll_ctrl (tests/mutants/) must fail the logic case written for its rule."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MUTANTS = ROOT / "tests" / "mutants"
CASES = ROOT / "tests" / "cases" / "logic"

# mutant: the cases that must fail on it
CATCHES = {
    "no_loss_of_lock": ["lock_loss_tt"],
    "div_move_keeps_band": ["div_n8_n16_n8_tt"],
    "cal_fail_ignores_writes": ["fail_write_tt"],
    "search_count_wraps": ["search_above_255_tt"],
    "clamp_wraps": ["clamp_scale31_ff"],
    "ratio_dropped_on_band_change": ["band_change_reuses_ratio_tt"],
    "write_in_ref_return_dropped": ["write_ref_return_override_tt"],
    "slow_hold": ["ref_stop_tt", "ref_stop_ss", "ref_stop_ff"],
    "stale_code_release": ["band_change_reuses_ratio_tt"],
    "m_change_without_reset": ["lock_n16_tt", "div_n8_n16_n8_tt"],
    "pump_scale_zero_taken": ["registers"],
}

# mutant: why its case still passes; listed, never removed, and reported without failing
MISSES = {}


def mutated_copy(folder, patch):
    """The RTL, the testbench and the loop model copied into folder, with the patch applied."""
    for part in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} does not apply: {done.stdout}{done.stderr}"
    return folder


def run_cases(folder, names):
    command = [sys.executable, str(folder / "tb" / "run.py"), "--out", str(folder / "run")]
    for name in names:
        command += ["--case", str(CASES / f"{name}.toml")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, f"the logic run could not go: {done.stdout[-2000:]}{done.stderr[-2000:]}"
    return json.loads((folder / "run" / "results.json").read_text())


def test_every_mutant_is_listed():
    on_disk = {path.stem for path in MUTANTS.glob("*.patch")}
    assert on_disk == set(CATCHES)
    for path in MUTANTS.glob("*.patch"):
        assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    for names in CATCHES.values():
        for name in names:
            assert (CASES / f"{name}.toml").is_file(), name


@pytest.mark.parametrize("mutant", sorted(CATCHES))
def test_mutant_fails_its_case(mutant, tmp_path):
    folder = mutated_copy(tmp_path, MUTANTS / f"{mutant}.patch")
    results = run_cases(folder, CATCHES[mutant])
    passed = [name for name in CATCHES[mutant] if results[name]["passed"]]
    if passed and mutant in MISSES:
        print(f"listed miss: {mutant} passes {', '.join(passed)} ({MISSES[mutant]})")
        return
    assert not passed, f"{mutant} still passes {passed}: " + "; ".join(results[name]["detail"] for name in passed)


def test_a_patch_that_does_not_apply_fails(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text("Deliberate test bug.\n\n--- a/rtl/pll_ctrl.sv\n+++ b/rtl/pll_ctrl.sv\n@@ -1,1 +1,1 @@\n-no such line\n+x\n")
    with pytest.raises(AssertionError, match="does not apply"):
        mutated_copy(tmp_path / "copy", bad)
