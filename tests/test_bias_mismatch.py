import sys

import pytest

from netlist import ROOT

sys.path.insert(0, str(ROOT / "model"))
import bias_mismatch  # noqa: E402

CASES = ROOT / "tests" / "cases"


# reading one seed's log

def test_currents_from_a_recorded_log():
    currents = bias_mismatch.read_currents((CASES / "bias_mismatch_seed01.log").read_text())
    assert currents == {"iref_cp_ua": pytest.approx(5.1988830592), "iref_vco_ua": pytest.approx(79.506048905)}


def test_currents_keep_their_names():
    text = "iref_vco_ua = 8.0e+01\niref_cp_ua = 5.0e+00\n"
    assert bias_mismatch.read_currents(text) == {"iref_cp_ua": 5.0, "iref_vco_ua": 80.0}


@pytest.mark.parametrize("text", [
    "",
    "iref_cp_ua = 5.0e+00\n",
    "Error: The operating point could not be simulated successfully.\n",
    "iref_cp_ua = 5.0e+00\niref_vco_ua = 0.0e+00\n",
    "iref_cp_ua = -5.0e+00\niref_vco_ua = 8.0e+01\n",
    "iref_cp_ua = nan\niref_vco_ua = 8.0e+01\n",
    "iref_cp_ua = 5.0e+00\niref_vco_ua = 8.0e+01\niref_cp_ua = 5.1e+00\n",
])
def test_missing_or_garbled_currents_fail(text):
    with pytest.raises(ValueError):
        bias_mismatch.read_currents(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        bias_mismatch.read_currents((tmp_path / "seed01.log").read_text())


# figures over the seeds

def _seeds(pump, oscillator):
    return [{"iref_cp_ua": cp, "iref_vco_ua": vco} for cp, vco in zip(pump, oscillator)]


def test_summary_against_the_nominal():
    nominal = {"iref_cp_ua": 5.0, "iref_vco_ua": 80.0}
    figures = bias_mismatch.summary(nominal, _seeds([4.9, 5.1], [79.0, 81.0]))
    # sigma of the seeds over the nominal current, not over their mean
    assert figures["iref_cp_sigma_pct"] == pytest.approx(2.0)
    assert figures["iref_vco_sigma_pct"] == pytest.approx(1.25)
    assert figures["iref_cp_ua"] == 5.0 and figures["iref_vco_ua"] == 80.0


def test_summary_extremes_in_both_orders():
    nominal = {"iref_cp_ua": 5.0, "iref_vco_ua": 80.0}
    for pump, oscillator in (([4.8, 5.3, 5.0], [78.0, 80.0, 83.0]), ([5.0, 5.3, 4.8], [83.0, 80.0, 78.0])):
        figures = bias_mismatch.summary(nominal, _seeds(pump, oscillator))
        assert (figures["iref_cp_min_ua"], figures["iref_cp_max_ua"]) == (4.8, 5.3)
        assert (figures["iref_vco_min_ua"], figures["iref_vco_max_ua"]) == (78.0, 83.0)


def test_summary_without_seeds_fails():
    with pytest.raises(ValueError):
        bias_mismatch.summary({"iref_cp_ua": 5.0, "iref_vco_ua": 80.0}, [])


def test_summary_of_one_seed_fails():
    with pytest.raises(ValueError):
        bias_mismatch.summary({"iref_cp_ua": 5.0, "iref_vco_ua": 80.0}, _seeds([5.1], [81.0]))


# the bench outside signoff

def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        bias_mismatch.Corner()
