"""pll_ctrl's pump codes against model/calibration.py over every half, band, scale, measured band and difference."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import calibration  # noqa: E402

TRIM = (26, 29, 31, 33, 35, 37, 39, 41)


@pytest.fixture(scope="module")
def grid(tmp_path_factory):
    """The grid file that tb/calibration_grid.sv writes from the RTL, built with Verilator."""
    folder = tmp_path_factory.mktemp("calibration_grid")
    verilator = shutil.which("verilator")
    assert verilator is not None, "verilator is not on PATH, so the pump codes cannot be checked"
    build = subprocess.run([verilator, "--binary", "-j", "2", "--timing", "-Wno-fatal", "-Wno-lint",
                            "-Wno-DECLFILENAME", "--top-module", "calibration_grid", "-Mdir", str(folder / "obj"),
                            str(ROOT / "rtl" / "pll_ctrl.sv"), str(ROOT / "tb" / "calibration_grid.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    out = folder / "grid.txt"
    done = subprocess.run([str(folder / "obj" / "Vcalibration_grid"), f"+out={out}"], capture_output=True, text=True)
    assert done.returncode == 0 and out.exists(), done.stdout[-2000:] + done.stderr[-2000:]
    return out.read_text().splitlines()


def parse(lines):
    """{(half, band, scale, measured): (auto code, [(code, clamped) per difference])} and the differences."""
    head = lines[0].split()
    assert head[0] == "differences" and len(head) == 3, f"grid header {lines[0]!r}"
    differences = range(int(head[1]), int(head[2]) + 1)
    table = {}
    for line in lines[1:]:
        words = [int(word) for word in line.split()]
        assert len(words) == 5 + len(differences), f"grid line of {len(words)} numbers"
        codes = [(word & 0x3F, bool(word >> 6)) for word in words[5:]]
        table[tuple(words[:4])] = (words[4], codes)
    return differences, table


def test_grid_covers_every_setting(grid):
    differences, table = parse(grid)
    assert differences[0] <= 0 and differences[-1] == 511
    assert set(table) == {(h, b, s, m) for h in range(4, 9) for b in range(8) for s in range(32) for m in range(8)}


def test_calibrated_codes_equal_the_python(grid):
    differences, table = parse(grid)
    wrong = []
    for (half, band, scale, measured), (_, codes) in table.items():
        for difference, got in zip(differences, codes):
            expected = calibration.calibrated_icp(half, TRIM[band], scale, measured, difference)
            if got != expected:
                wrong.append((half, band, scale, measured, difference, got, expected))
    assert not wrong, f"{len(wrong)} codes differ, first {wrong[:5]}"


def test_auto_codes(grid):
    _, table = parse(grid)
    for (half, band, scale, _), (auto, _) in table.items():
        assert auto == min(63, (half * TRIM[band] * scale + 64) >> 7)


def test_known_codes(grid):
    _, table = parse(grid)
    # band 4 measured near its target of 31.25 counts: 31 gives round(8 x 35 x 16 x 125 / (512 x 31)) = round(35.28)
    assert table[(8, 4, 16, 4)][1][31 + 4] == (35, False)
    # half the target's difference doubles the code, and a difference of 0 clamps to 63
    assert table[(4, 0, 16, 0)][1][23 + 4] == (calibration.calibrated_icp(4, 26, 16, 0, 23)[0], False)
    assert table[(8, 7, 31, 7)][1][4] == (63, True)
    assert table[(4, 0, 1, 7)][1][511 + 4] == (1, True)


def test_parse_rejects_a_short_line():
    with pytest.raises(AssertionError):
        parse(["differences 0 3", "4 0 0 0 0 1 2"])
