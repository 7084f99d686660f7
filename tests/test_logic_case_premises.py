"""The premises of the logic cases on the committed band maps.

A lock case names the band it should end in, and the maps come from model/parameters/, which the model
bench regenerates. When a regenerated map moves the bands, a case's band number can stop being one that
reaches its target, and the logic bench would then report a failure that is not the logic's. These tests
say so first, by the case's name. The search's choice is taken as the band whose centre (Vdiff 0) lies
nearest the target, which is what the sequencer's count picks away from a tie.
"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import logic_cases  # noqa: E402
import loop_model  # noqa: E402

CASES = [case for case in logic_cases.load_all(sorted((ROOT / "tests/cases/logic").glob("*.toml")))
         if case.scenario == "lock" and case.expect.outcome == "lock" and case.expect.band is not None]


def table_of(case):
    params = loop_model.nominal(case.corner)
    table = logic_cases.band_table(case, params.band_vdiff, params.band_freq, params.f_ref, params.vdiff_limit)
    return params, table


def test_there_are_lock_cases_with_a_band():
    assert len(CASES) >= 4


def reach_error(row, target):
    """None if the band's curve holds the target between its ends, else why not."""
    low, high = sorted((row[0], row[-1]))
    if low < target < high:
        return None
    return f"spans {low / 1e9:.3f} to {high / 1e9:.3f} GHz, which does not hold {target / 1e9:.3f} GHz"


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_the_expected_band_reaches_the_target(case):
    params, table = table_of(case)
    # the map's ends are the loop's control limits, so holding the target between them is reaching it
    assert params.band_vdiff[0] <= -params.vdiff_limit and params.band_vdiff[-1] >= params.vdiff_limit
    error = reach_error(table[case.expect.band], case.final_n * params.f_ref)
    assert error is None, f"{case.name}: band {case.expect.band} {error}"


@pytest.mark.parametrize("case", [case for case in CASES if case.override_band is None],
                         ids=[case.name for case in CASES if case.override_band is None])
def test_the_search_would_take_the_expected_band(case):
    params, table = table_of(case)
    target = case.final_n * params.f_ref
    centre = params.band_vdiff.index(0.0)
    nearest = min(range(len(table)), key=lambda band: abs(table[band][centre] - target))
    assert nearest == case.expect.band, (f"{case.name}: band {nearest}'s centre lies nearest "
                                         f"{target / 1e9:.3f} GHz, not band {case.expect.band}'s")


def test_the_reach_check_on_known_rows():
    # a band that starts above the target, one that ends below it, and one that holds it
    assert "does not hold 4.800 GHz" in reach_error([4.83e9, 5.5e9, 6.06e9], 4.8e9)
    assert "does not hold 4.800 GHz" in reach_error([3.5e9, 4.2e9, 4.79e9], 4.8e9)
    assert reach_error([3.57e9, 4.32e9, 4.95e9], 4.8e9) is None
