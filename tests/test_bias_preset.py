"""The bias preset's search for an operating point: the order of its attempts and its failure."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import pll  # noqa: E402

# the nodes that the preset reads back, as ngspice's "print all" prints them
ANSWER = "\n".join(["xbias.nref = 3.0e-01", "xvco_bias.irefl = 2.5e-01", "xvco_bias.nbias_raw = 3.1e-01",
                    "xvco_bias.nbias = 3.1e-01", "xvco_bias.timer = 7.0e-01", "iref_vco = 2.9e-01",
                    "tail = 1.2e-01", "pbias = 4.0e-01", "pband0 = 4.1e-01"])


class FakeCorner:
    """A corner whose simulate fails the decks that a rule rejects, and records each deck."""

    def __init__(self, rejects):
        self.header, self.netlist, self.vdd, self.name = Path("header.sp"), Path("cells.sp"), 0.7, "fake"
        self.rejects, self.decks = rejects, []

    def simulate(self, name, deck):
        self.decks.append(deck)
        if self.rejects(deck):
            raise pll.SimulationFailed(f"{name}: ngspice failed (Error)")
        return ANSWER


@pytest.fixture(autouse=True)
def empty_cache():
    pll._PRESETS.clear()
    yield
    pll._PRESETS.clear()


def test_first_attempt_has_shunts_and_no_nodeset():
    corner = FakeCorner(lambda deck: False)
    lines = pll.bias_preset(corner, band=3)
    assert len(corner.decks) == 1
    assert ".option rshunt=1e12" in corner.decks[0] and ".nodeset" not in corner.decks[0]
    assert "v(xvco.xbias.nbias)=0.310000" in lines and "v(xbias.nref)=0.300000" in lines


def test_nodeset_from_the_nearest_band_solved_before():
    corner = FakeCorner(lambda deck: False)
    pll.bias_preset(corner, band=5)
    pll._PRESETS[next(iter(pll._PRESETS))]["xbias.nref"] = 0.25
    pll.bias_preset(corner, band=0)
    pll._PRESETS[list(pll._PRESETS)[1]]["xbias.nref"] = 0.35
    # band 4 is nearer 5 than 0, so its nodeset starts from 0.25
    pll.bias_preset(corner, band=4)
    assert len(corner.decks) == 3
    assert ".nodeset" in corner.decks[-1] and "v(xbias.nref)=0.250000" in corner.decks[-1]
    # and band 1 is nearer 0, whose value was 0.35
    pll.bias_preset(corner, band=1)
    assert "v(xbias.nref)=0.350000" in corner.decks[-1]


def test_a_failed_nodeset_falls_back_to_the_plain_op():
    corner = FakeCorner(lambda deck: False)
    pll.bias_preset(corner, band=5)
    corner.rejects = lambda deck: ".nodeset" in deck
    pll.bias_preset(corner, band=4)
    assert len(corner.decks) == 3 and ".nodeset" not in corner.decks[-1] and "rshunt=1e12" in corner.decks[-1]


def test_without_a_solved_point_the_shunts_go():
    corner = FakeCorner(lambda deck: "rshunt=1e12" in deck)
    pll.bias_preset(corner, band=2)
    assert len(corner.decks) == 2 and "rshunt" not in corner.decks[1] and ".nodeset" not in corner.decks[1]


def test_every_attempt_failing_raises():
    corner = FakeCorner(lambda deck: True)
    with pytest.raises(pll.SimulationFailed, match="no bias operating point"):
        pll.bias_preset(corner, band=2)
    assert len(corner.decks) == 3


def test_a_converged_run_without_the_filtered_nodes_raises():
    corner = FakeCorner(lambda deck: False)
    corner.simulate = lambda name, deck: "xbias.nref = 3.0e-01\n"
    with pytest.raises(pll.SimulationFailed, match="no operating point for xvco_bias.irefl"):
        pll.bias_preset(corner, band=2)


def test_the_supplies_start_at_vdd():
    corner = FakeCorner(lambda deck: False)
    lines = pll.bias_preset(corner, band=3)
    assert "v(vdd)=0.700000" in lines
    lines = pll.bias_preset(corner, band=3, supplies=("vdd", "vring"), vdd=0.707)
    assert "v(vring)=0.707000" in lines and "v(vdd)=0.707000" in lines


def test_another_supply_is_its_own_operating_point():
    corner = FakeCorner(lambda deck: False)
    pll.bias_preset(corner, band=3)
    pll.bias_preset(corner, band=3, vdd=0.707)
    assert len(corner.decks) == 2
    assert "Vdd vdd 0 0.7\n" in corner.decks[0] and "Vdd vdd 0 0.707\n" in corner.decks[1]
    # the common mode stays at the corner's vdd/2
    assert "Vfst fst 0 0.350000" in corner.decks[1]
