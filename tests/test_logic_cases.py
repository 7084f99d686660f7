"""Case files of the logic bench and its scoring."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import logic_cases  # noqa: E402
import logic_bench  # noqa: E402

GOOD = """
name = "relock_example"
scenario = "relock"
corner = "ss"
n = 12
steps = [14]
jitter = 0.05
[band_map]
edge_band = 3
edge_side = "top"
edge_short_pct = 0.4
[expect]
outcome = "lock"
band = 4
band_step = true
never_locked_band = 3
"""

VOLTS = [-0.2, 0.0, 0.2]
TABLE = [[(2.0 + 0.5 * band + step) * 1e9 for step in (-0.5, 0.0, 0.5)] for band in range(8)]


def write(tmp_path, text, name="case.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_good_case(tmp_path):
    case = logic_cases.load(write(tmp_path, GOOD))
    assert (case.name, case.scenario, case.corner, case.n, case.steps) == ("relock_example", "relock", "ss", 12, [14])
    assert case.final_n == 14
    assert case.expect.band == 4 and case.expect.band_step is True and case.expect.never_locked_band == 3
    assert case.jitter == 0.05


def test_json_case(tmp_path):
    case = logic_cases.load(write(tmp_path, '{"name": "a", "scenario": "lock", "n": 8}', "a.json"))
    assert case.n == 8 and case.expect.outcome == "lock"


@pytest.mark.parametrize("text", [
    GOOD.replace('scenario = "relock"', 'scenario = "relok"'),
    GOOD.replace("n = 12", "n = 13"),
    GOOD.replace("n = 12", "n = 18"),
    GOOD.replace("steps = [14]", "steps = []"),
    GOOD.replace("band = 4", "band = 8"),
    GOOD.replace('edge_side = "top"', 'edge_side = "middle"'),
    GOOD.replace("edge_short_pct = 0.4\n", ""),
    GOOD.replace("jitter = 0.05", "jitter = 0.9"),
    GOOD.replace("band_step = true", 'band_step = "yes"'),
    GOOD + "\nextra = 1\n",
    GOOD.replace('name = "relock_example"', ""),
    GOOD.replace('outcome = "lock"', 'outcome = "locked"'),
    GOOD.replace("[expect]", "[expect"),
    "",
])
def test_garbled_case_fails(tmp_path, text):
    with pytest.raises(logic_cases.CaseError):
        logic_cases.load(write(tmp_path, text))


REGISTERS = 'name = "registers"\nscenario = "registers"\nicp_trim = [23, 27, 27, 30, 31, 33, 36, 38]\n'


def test_registers_case_holds_its_trim_table(tmp_path):
    assert logic_cases.load(write(tmp_path, REGISTERS)).icp_trim == [23, 27, 27, 30, 31, 33, 36, 38]


@pytest.mark.parametrize("text", [
    REGISTERS.replace("icp_trim = [23, 27, 27, 30, 31, 33, 36, 38]\n", ""),
    REGISTERS.replace("23, 27, ", ""),
    REGISTERS.replace("38]", "64]"),
    REGISTERS.replace("38]", "38.0]"),
])
def test_registers_case_without_a_good_trim_table_fails(tmp_path, text):
    with pytest.raises(logic_cases.CaseError):
        logic_cases.load(write(tmp_path, text))


def test_missing_or_unknown_file_fails(tmp_path):
    with pytest.raises(logic_cases.CaseError):
        logic_cases.load(tmp_path / "absent.toml")
    with pytest.raises(logic_cases.CaseError):
        logic_cases.load(write(tmp_path, GOOD, "case.txt"))


def test_repeated_names_fail(tmp_path):
    first = write(tmp_path, GOOD, "a.toml")
    second = write(tmp_path, GOOD, "b.toml")
    with pytest.raises(logic_cases.CaseError):
        logic_cases.load_all([first, second])


def test_band_edge_moves_to_the_target(tmp_path):
    # band 3 runs 3.0 to 4.0 GHz; N = 14 puts the target at 4.2 GHz, so its top moves to 4.1832 GHz
    case = logic_cases.load(write(tmp_path, GOOD))
    table = logic_cases.band_table(case, VOLTS, TABLE, 300e6, 0.2)
    assert table[3][-1] == pytest.approx(4.1832e9, abs=1e3)
    assert table[3][0] == pytest.approx(3.1832e9, abs=1e3)
    assert table[4] == TABLE[4]

    bottom = logic_cases.load(write(tmp_path, GOOD.replace('"top"', '"bottom"')))
    table = logic_cases.band_table(bottom, VOLTS, TABLE, 300e6, 0.2)
    assert table[3][0] == pytest.approx(4.2e9 * 1.004, abs=1e3)


def test_band_edge_beyond_the_measured_points(tmp_path):
    # the control limit lies past the last point, so the straight-line extension sets the top
    case = logic_cases.load(write(tmp_path, GOOD))
    table = logic_cases.band_table(case, [-0.1, 0.0, 0.1], TABLE, 300e6, 0.2)
    assert table[3][-1] + (table[3][-1] - table[3][-2]) == pytest.approx(4.1832e9, abs=1e3)


def test_no_band_reaches(tmp_path):
    text = 'name = "x"\nscenario = "lock"\nn = 16\n[band_map]\ntop_short_pct = 1.0\n'
    case = logic_cases.load(write(tmp_path, text))
    table = logic_cases.band_table(case, VOLTS, TABLE, 300e6, 0.2)
    assert table[7][-1] == pytest.approx(4.8e9 * 0.99, abs=1e3)
    assert max(row[-1] for row in table) < 4.8e9


def test_score():
    results = {"a": {"passed": True}, "b": {"passed": False}, "c": {"passed": True}}
    assert logic_bench.score(results, {"reset_unknown": 0, "before_reset": 14}) == (1, 4, 0, ["b"])
    assert logic_bench.score(results, {"reset_unknown": 3, "before_reset": 14}) == (2, 4, 3, ["b", "reset_unknown"])
    # a simulator that starts known shows nothing about reset, so the test fails
    assert logic_bench.score({"a": {"passed": True}}, {"reset_unknown": 0, "before_reset": 0})[0] == 1
    with pytest.raises(KeyError):
        logic_bench.score(results, {"before_reset": 14})


def test_bands_of_the_closed_loop():
    import cocotb_cases
    rows = [{"preset": 1, "band": 4}, {"preset": 0, "band": 4}, {"preset": 0, "band": 5}, {"preset": 1, "band": 6},
            {"preset": 0, "band": 5}, {"preset": 0, "band": 3}]
    # the search's trial band 6 never closed the loop, and a return to band 5 is not a new entry
    assert cocotb_cases.releases(rows) == [4, 5, 3]
    assert cocotb_cases.releases(rows[:1]) == []


def test_unknown_output_bits_raise():
    import cocotb_cases

    class Signal:
        _name = "band"

        def __init__(self, text):
            self.value = text

    assert cocotb_cases.value(Signal("101")) == 5
    for text in ("1x1", "z", "10X"):
        with pytest.raises(cocotb_cases.Unknown):
            cocotb_cases.value(Signal(text))


def test_header_must_be_readable(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(OSError):
        logic_bench.corner_header()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_0p70v_25c")
    assert logic_bench.corner_header() == "corner tt_0p70v_25c, signoff header of 2 lines read"
