import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import blocks  # noqa: E402
import linear  # noqa: E402
import model_bench  # noqa: E402
import pump_bench  # noqa: E402

VOLTS = np.array(blocks.VDIFF_POINTS)
TRIMS = [26, 29, 31, 33, 35, 37, 39, 41]
KVCO = 3.2e9


def straight_table(kvco=KVCO):
    """Bands whose centres are (8 + 2b) x 300 MHz, so N = 8 + 2b locks in band b at Vdiff 0, each kvco Hz/V."""
    return [[(8 + 2 * band) * 300e6 + kvco * v for v in VOLTS] for band in range(8)]


def by_key(cases, **keys):
    found = [case for case in cases if all(case[key] == value for key, value in keys.items())]
    assert len(found) == 1
    return found[0]


def brute_fc(icp, kvco, n, r, c1, c2):
    """Unity-gain frequency of Icp Kvco Z / (N s) on a fine grid, for a known answer apart from linear.py."""
    frequency = np.geomspace(1e6, 1e8, 200001)
    s = 2j * np.pi * frequency
    impedance = (r + 1 / (s * c1)) / (1 + s * c2 * (r + 1 / (s * c1)))
    magnitude = np.abs(icp * kvco * impedance / (n * s))
    return frequency[np.argmax(magnitude < 1)]


# calibrated analysis

def test_known_code_and_fc():
    cases = model_bench.calibrated_cases(straight_table(), TRIMS, 1.0, 1.0)
    case = by_key(cases, n=16, start=16, jitter=0)
    # 5.12 GHz gives 273 counts of 18.75 MHz and 4.48 GHz gives 238
    assert case["band"] == case["measured"] == 4 and case["difference"] == 35
    # round(8 x 35 x 16 x 125 / (512 x 35)) = round(31.25)
    assert case["code"] == 31 and not case["clamped"]
    assert case["kvco"] == pytest.approx(KVCO, rel=1e-6) and case["vdiff"] == pytest.approx(0, abs=1e-9)

    case["icp"] = case["code"] * 0.5e-6
    model_bench.solve_cases([case], 100e-12, 6e9)
    c1 = model_bench.C1_NOMINAL
    expected = brute_fc(15.5e-6, KVCO, 16, model_bench.R_NOMINAL, c1, c1 / model_bench.SPACING)
    assert case["fc"] == pytest.approx(expected, rel=2e-3)
    assert 8.0e6 < case["fc"] < 8.6e6
    assert 50 < case["pm"] < 70


def test_jitter_both_ways_and_ratio_reused_in_another_band():
    cases = model_bench.calibrated_cases(straight_table(), TRIMS, 1.0, 1.0)
    # a count more gives a smaller code, a count less a larger one
    assert by_key(cases, n=16, start=16, jitter=1)["difference"] == 36
    assert by_key(cases, n=16, start=16, jitter=1)["code"] == 30
    assert by_key(cases, n=16, start=16, jitter=-1)["code"] == 32
    # measured in band 0 at start-up, used in band 4: round(8 x 35 x 16 x 168 / (512 x 35)) = 42
    moved = by_key(cases, n=16, start=8, jitter=0)
    assert moved["measured"] == 0 and moved["band"] == 4 and moved["code"] == 42
    assert len(cases) == 5 * 5 * 3


def test_a_steeper_band_gets_a_smaller_code():
    steep = by_key(model_bench.calibrated_cases(straight_table(2 * KVCO), TRIMS, 1.0, 1.0), n=16, start=16, jitter=0)
    assert steep["difference"] == 69 and steep["code"] == 16


def test_count_takes_the_measured_taps():
    # +-92 mV on 3.2 GHz/V spans 588.8 MHz: 4.8 GHz + 294.4 MHz gives 271 counts and 4.8 GHz - 294.4 MHz gives 240
    assert model_bench.start_up_count(straight_table(), 4, (0.092, -0.092)) == 31
    assert model_bench.start_up_count(straight_table(), 4) == 35
    # an uneven pair is read at each end on its own
    assert model_bench.start_up_count(straight_table(), 4, (0.1, -0.092)) == 33
    case = by_key(model_bench.calibrated_cases(straight_table(), TRIMS, 1.0, 1.0, taps=(0.092, -0.092)),
                  n=16, start=16, jitter=0)
    # round(8 x 35 x 16 x 125 / (512 x 31)) = round(35.28)
    assert case["difference"] == 31 and case["code"] == 35
    assert model_bench.chord(straight_table(), 4, (0.092, -0.092)) == pytest.approx(KVCO, rel=1e-9)


def test_count_on_a_bending_band_reads_its_cubic():
    table = [[(8 + 2 * band) * 300e6 + KVCO * v + 2e9 * v ** 2 for v in VOLTS] for band in range(8)]
    assert model_bench.band_at(table, 4, 0.05) == pytest.approx(4.8e9 + KVCO * 0.05 + 2e9 * 0.0025, rel=1e-12)


def test_held_vdiff_known_answer():
    text = "Circuit: tap\nv(fst) = 4.000000e-01\nv(slw) = 3.080000e-01\n"
    assert model_bench.held_vdiff(text) == pytest.approx(0.092, abs=1e-12)


@pytest.mark.parametrize("text", ["", "v(fst) = 4.0e-01\n", "v(fst) = 4.0e-01\nv(slw) = nonsense\n"])
def test_held_vdiff_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        model_bench.held_vdiff(text)


def test_exact_difference_without_rounding():
    case = by_key(model_bench.calibrated_cases(straight_table(), TRIMS, 1.0, 1.0, ideal=True), n=16, start=16)
    assert case["difference"] == pytest.approx(0.64e9 / 18.75e6)
    assert case["code"] == pytest.approx(8 * 35 * 16 * 125 / (512 * 0.64e9 / 18.75e6))


@pytest.mark.parametrize("table", [
    straight_table()[:7],
    [row[:4] for row in straight_table()],
    [[float("nan")] * 5] + straight_table()[1:],
    [[0.0] * 5] + straight_table()[1:],
])
def test_garbled_table_fails(table):
    with pytest.raises(ValueError):
        model_bench.calibrated_cases(table, TRIMS, 1.0, 1.0)


def test_trims_of_the_wrong_length_fail():
    with pytest.raises(ValueError):
        model_bench.calibrated_cases(straight_table(), TRIMS[:7], 1.0, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_ends_in_both_orders(order):
    cases = [{"name": "a", "fc": 8e6}, {"name": "b", "fc": 12e6}, {"name": "c", "fc": 9e6}][::order]
    ratio, low, high = model_bench.spread(cases)
    assert ratio == pytest.approx(1.5) and low["name"] == "a" and high["name"] == "b"


def test_margins_agree_with_the_loop_gain():
    icp = np.array([8e-6, 16e-6, 32e-6])
    fc, pm = linear.margins(icp, 3e9, 16, 17.5e3, 5.7e-12, 5.7e-12 / 21, 300e6, 5e9, 2e-9)
    for current, frequency, margin in zip(icp, fc, pm):
        gain = linear.LoopGain(icp=current, kvco=3e9, n=16, r=17.5e3, c1=5.7e-12, c2=5.7e-12 / 21, v2i_pole=5e9,
                               delay=2e-9)
        assert frequency == pytest.approx(gain.unity_gain(), rel=1e-9)
        assert margin == pytest.approx(gain.phase_margin(), abs=1e-6)
    assert fc[2] > 1.5 * fc[1] > 2.25 * fc[0]


def test_margins_of_a_loop_without_crossing_fail():
    with pytest.raises(ValueError):
        linear.margins(1e-15, 3e9, 16, 17.5e3, 5.7e-12, 5.7e-12 / 21)
    with pytest.raises(ValueError):
        linear.margins(-1e-6, 3e9, 16, 17.5e3, 5.7e-12, 5.7e-12 / 21)


# trims from the logic

def auto(n, trim):
    return min(63, (n // 2 * trim * 16 + 64) >> 7)


def test_trims_read_back_from_the_auto_codes():
    codes = {(n, band): auto(n, TRIMS[band]) for n in model_bench.N_VALUES for band in range(8)}
    assert model_bench.trims_from_codes(codes) == TRIMS


def test_a_table_that_is_not_the_auto_code_fails():
    codes = {(n, band): auto(n, TRIMS[band]) for n in model_bench.N_VALUES for band in range(8)}
    codes[(10, 3)] += 1
    with pytest.raises(model_bench.SimulationFailed):
        model_bench.trims_from_codes(codes)


# oscillator seeds from pbias

def test_seed_table_moves_along_the_nominal_curve():
    grid = np.array(model_bench.NOMINAL_GRID)
    nominal = [0.4 - 0.1 * grid for _ in range(8)]
    # the seed's pbias at each Vdiff is the nominal pbias 50 mV higher up the control
    seed = [0.4 - 0.1 * (VOLTS + 0.05) for _ in range(8)]
    rows, volts = model_bench.seed_table(straight_table(), nominal, seed)
    assert np.allclose(volts[4], VOLTS + 0.05)
    assert np.allclose(rows[4], np.array(straight_table()[4]) + KVCO * 0.05)


@pytest.mark.parametrize("direction", [1, -1])
def test_inverse_of_a_curve_either_way_and_beyond_its_ends(direction):
    grid = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    values = 1.0 + direction * 2.0 * grid
    targets = [1.0 + direction * 2.0 * v for v in (-0.3, -0.05, 0.25)]
    assert np.allclose(model_bench.inverse(values, grid, targets), [-0.3, -0.05, 0.25])


def test_inverse_of_a_curve_that_turns_fails():
    with pytest.raises(ValueError):
        model_bench.inverse([1.0, 2.0, 1.5], [0.0, 0.1, 0.2], [1.2])


# seeds drawn as the pump and duty benches draw them

def cell_text(names, source=None):
    return "\n\n".join(blocks.subcircuit_text((ROOT / "cells" / f"{name}.sp").read_text(), name) for name in names)


def shifts(text, subcircuit):
    block = blocks.subcircuit_text(text, subcircuit)
    return re.findall(r"(?m)^(N\S+) .*delvtrand=(\S+)", block)


MODEL_CELLS = ("bias", "pfd", "lockdet", "cp", "lpf", "vco_bias", "vco_cell", "c2c", "div2", "divm")


def test_pump_seed_has_the_pump_bench_draws():
    bench = pump_bench.mismatch_netlist(cell_text(("bias", "pfd", "cp", "lpf")), 0.015, np.random.default_rng(7))
    ours = pump_bench.mismatch_netlist(model_bench.pump_order_text(cell_text(MODEL_CELLS)), 0.015, np.random.default_rng(7))
    assert shifts(ours, "cp") == shifts(bench, "cp") and len(shifts(ours, "cp")) > 10
    assert shifts(ours, "bias") == shifts(bench, "bias")


def test_oscillator_seed_has_the_duty_bench_draws():
    import duty_bench
    vco = (ROOT / "cells" / "vco.sp").read_text()
    bench = pump_bench.mismatch_netlist(
        duty_bench.expanded_netlist(cell_text(("bias", "vco_bias", "vco_cell", "c2c", "outbuf", "div2")), vco), 0.015,
        np.random.default_rng(12))
    outbuf = blocks.subcircuit_text((ROOT / "cells" / "outbuf.sp").read_text(), "outbuf")
    ours = model_bench.without(pump_bench.mismatch_netlist(
        model_bench.oscillator_order_text(cell_text(MODEL_CELLS), outbuf, vco), 0.015, np.random.default_rng(12)), "outbuf")
    for name in ("vco_bias", "vco_cell_1", "vco_cell_6", "c2c_out", "div2", "vco"):
        assert shifts(ours, name) == shifts(bench, name) and shifts(ours, name)
    assert "subckt outbuf" not in ours


# netlist helpers

def test_instance_takes_the_ports_from_the_cell_and_ties_taps_low():
    text = ".subckt cp vdd vss pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset tapp tapn iref fst slw\n.ends cp\n"
    line = blocks.instance("xcp", "cp", text, {**blocks.CP_NETS, "iref": "iref_cp_a"})
    assert line == "xcp vdd 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset 0 0 iref_cp_a fst slw cp"


def test_instance_with_an_unknown_port_fails():
    with pytest.raises(ValueError):
        blocks.instance("xcp", "cp", ".subckt cp vdd vss trim fst slw\n.ends cp\n", blocks.CP_NETS)
    with pytest.raises(ValueError):
        blocks.instance("xcp", "cp", ".subckt other a b\n.ends other\n", blocks.CP_NETS)


def test_renamed_subcircuits_only():
    text = ".subckt bias a b\nN1 a b 0 0 nmos_rvt l=20n nfin=2\n.ends bias\n.subckt biasx a\n.ends biasx\n"
    out = blocks.renamed(text, ("bias",), "_seed03")
    assert ".subckt bias_seed03 a b" in out and ".ends bias_seed03" in out and ".subckt biasx a" in out


class WritingCorner:
    """Writes a given waveform file for each run, as ngspice would."""

    def __init__(self, folder, rows):
        self.folder, self.rows, self.vdd = folder, rows, 0.7
        self.header = folder / "header.spice"

    def simulate(self, name, deck):
        (self.folder / f"{name}.log").write_text("")
        if self.rows is not None:
            (self.folder / f"{name}.txt").write_text(self.rows)
        return ""


CP = ".subckt cp vdd vss pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset iref fst slw\n.ends cp\n"


def test_pump_seed_current_known_answer(tmp_path):
    rows = "v(sweep) i(vhold_a)\n0 1.6e-05\n1 -1.8e-05\n"
    units, _ = blocks.pump_seed_currents(WritingCorner(tmp_path, rows), "pump", tmp_path / "n.spice", CP, ["a"])
    assert units["a"] == pytest.approx(17e-6 / 32)


@pytest.mark.parametrize("rows", [
    None,
    "v(sweep) i(vhold_a)\n0 1.6e-05\n",
    "v(sweep) i(vhold_a)\n0 1.6e-05\n1 oops\n",
    "v(sweep) i(vhold_a)\n0 -1.6e-05\n1 1.8e-05\n",
    "v(sweep) i(vhold_a)\n0 1.6e-05\n0.5 -1.8e-05\n",
])
def test_garbled_pump_output_fails(tmp_path, rows):
    with pytest.raises(blocks.SimulationFailed):
        blocks.pump_seed_currents(WritingCorner(tmp_path, rows), "pump", tmp_path / "n.spice", CP, ["a"])


def test_tail_currents_read_each_whole_point(tmp_path):
    schedule = [(4, -0.1), (4, 0.0), (4, 0.1)]
    rows = "v(sweep) tail_sum v(pbias)\n" + "".join(f"{k * 0.5:g} {1e-3 * (1 + k)} {0.4 - 0.01 * k}\n" for k in range(5))
    tails, gates, _ = blocks.tail_currents(WritingCorner(tmp_path, rows), tmp_path / "n.spice", "tails", schedule)
    assert tails == pytest.approx([1e-3, 3e-3, 5e-3]) and gates == pytest.approx([0.4, 0.38, 0.36])


@pytest.mark.parametrize("rows", [
    None,
    "v(sweep) tail_sum v(pbias)\n0 1e-3 0.4\n0.5 2e-3 0.39\n1 3e-3 0.38\n",
    "v(sweep) tail_sum v(pbias)\n0 1e-3 0.4\n1 -3e-3 0.38\n2 5e-3 0.36\n",
    "v(sweep) tail_sum\n0 1e-3\n1 3e-3\n2 5e-3\n",
])
def test_garbled_tail_output_fails(tmp_path, rows):
    with pytest.raises(blocks.SimulationFailed):
        blocks.tail_currents(WritingCorner(tmp_path, rows), tmp_path / "n.spice", "tails", [(4, -0.1), (4, 0.0), (4, 0.1)])


# pump currents from operating points

class PrintingCorner:
    """Answers each run with the operating point that printed(name, deck) gives, as ngspice's 'print all' would."""

    def __init__(self, folder, printed):
        self.folder, self.printed, self.vdd = folder, printed, 0.7
        self.header = folder / "header.spice"
        self.decks = {}

    def simulate(self, name, deck):
        self.decks[name] = deck
        text = self.printed(name, deck)
        (self.folder / f"{name}.log").write_text(text)
        if text.startswith("Error"):
            raise blocks.SimulationFailed(f"{name}: ngspice failed ({text.strip()})")
        return text


def point_log(label, current, common=0.34):
    return (f"bup_drive#branch = 1e-12\nfst_{label} = {common}\nslw_{label} = {common}\nvhold_{label}#branch = {current}\n"
            f"xbias_{label}.ng = 0.23\nn.xcp_{label}.nsense#di = 0.1\nsweep = 0\n")


def test_pump_point_known_answer(tmp_path):
    corner = PrintingCorner(tmp_path, lambda name, deck: point_log("a", "-1.7e-05", 0.345))
    current, common, voltages = blocks.pump_point(corner, "pump", tmp_path / "n.spice", CP, "a", 1, [],
                                                  [".param res_factor=0.8"])
    assert current == pytest.approx(-17e-6) and common == pytest.approx(0.345)
    assert voltages["xbias_a.ng"] == pytest.approx(0.23) and not any("#" in node for node in voltages)
    deck = corner.decks["pump"]
    assert "Vsweep sweep 0 1\n" in deck and ".param res_factor=0.8\n" in deck and "\nop\nprint all\n" in deck
    assert ".option reltol=1e-5\n" in deck
    assert deck.index(".include") < deck.index(".param res_factor")


@pytest.mark.parametrize("log", [
    "fst_a = 0.34\n",
    "vhold_a#branch = oops\nfst_a = 0.34\n",
    "vhold_a#branch = 1.6e-05\n",
    "vhold_a#branch = 1.6e-05\nfst_a = 0.9\n",
    "vhold_a#branch = nan\nfst_a = 0.34\n",
])
def test_garbled_pump_point_fails(tmp_path, log):
    with pytest.raises(blocks.SimulationFailed):
        blocks.pump_point(PrintingCorner(tmp_path, lambda name, deck: log), "pump", tmp_path / "n.spice", CP, "a", 0)


def held_corner(tmp_path, own, up=16e-6, dn=17e-6):
    """UP and DN currents that scale as 1/R, so each R factor's answer is known."""
    def printed(name, deck):
        factor = float(re.search(r"res_factor=(\S+)", deck)[1]) if "res_factor" in deck else own
        current = up / factor if "Vsweep sweep 0 0\n" in deck else -dn / factor
        return point_log("nominal", current, 0.34 + 0.01 * factor)
    return PrintingCorner(tmp_path, printed)


def test_held_pumps_at_each_r_from_the_own_r_points(tmp_path):
    corner = held_corner(tmp_path, 1.2)
    held, starts = model_bench.held_pumps(corner, cell_text(MODEL_CELLS), 1.2)
    for factor in model_bench.SPREAD:
        unit, up, dn, common = held[factor]
        assert unit == pytest.approx(16.5e-6 / factor / 32) and up == pytest.approx(16e-6 / factor)
        assert dn == pytest.approx(17e-6 / factor) and common[0] == pytest.approx(0.34 + 0.01 * factor)
    # the own R solved first from vdd/2, the others started from its points
    assert list(corner.decks)[:2] == ["pump_op_r_up", "pump_op_r_dn"]
    assert ".nodeset v(fst_nominal)=0.35" in corner.decks["pump_op_r_up"]
    assert all(".nodeset v(fst_nominal)=0.352000" in corner.decks[name] for name in corner.decks if name != "pump_op_r_up")
    assert sorted(corner.decks) == ["pump_op_r0.80_dn", "pump_op_r0.80_up", "pump_op_r1.00_dn", "pump_op_r1.00_up",
                                    "pump_op_r_dn", "pump_op_r_up"]
    assert set(starts) == {0, 1} and not any("sweep" in line for line in starts[0])


def test_held_pump_of_the_wrong_sign_or_without_own_r_fails(tmp_path):
    with pytest.raises(blocks.SimulationFailed):
        model_bench.held_pumps(held_corner(tmp_path, 1.0, dn=-17e-6), cell_text(MODEL_CELLS), 1.0)
    with pytest.raises(blocks.SimulationFailed):
        model_bench.held_pumps(held_corner(tmp_path, 1.1), cell_text(MODEL_CELLS), 1.1)


def test_pump_seed_whose_points_fail_takes_the_sweep(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SIGMA_VT1", "0.015")

    def printed(name, deck):
        if name == "pump_op_seed02_dn":
            return "Error: no convergence\n"
        return point_log(name.split("_")[2], 16e-6 if "Vsweep sweep 0 0\n" in deck else -18e-6)
    corner = PrintingCorner(tmp_path, printed)
    swept = []

    def sweep(corner, name, netlist, text, labels, nodesets=(), print_all=False):
        swept.append((name, nodesets))
        return {labels[0]: 1e-6}, ""
    monkeypatch.setattr(blocks, "pump_seed_currents", sweep)
    starts = {0: [".nodeset v(fst_nominal)=0.34"], 1: [".nodeset v(fst_nominal)=0.33"]}
    units = model_bench.pump_seeds(corner, cell_text(MODEL_CELLS), starts, seeds=(1, 2))
    assert units[1] == pytest.approx(17e-6 / 32) and units[2] == 1e-6
    assert swept == [("pump_op_seed02", [".nodeset v(fst_seed02)=0.34"])]
    assert ".nodeset v(fst_seed01)=0.33" in corner.decks["pump_op_seed01_dn"]


def test_held_pump_whose_points_fail_takes_the_transient(tmp_path, monkeypatch):
    corner = held_corner(tmp_path, 1.0)
    answer = corner.printed
    corner.printed = lambda name, deck: "Error: no convergence\n" if name == "pump_op_r1.20_dn" else answer(name, deck)
    runs = []

    def transient(corner, res_factor=None):
        runs.append(res_factor)
        return 1e-7, 3.2e-6, 3.2e-6, (0.3, 0.3)
    monkeypatch.setattr(blocks, "pump_current", transient)
    held, starts = model_bench.held_pumps(corner, cell_text(MODEL_CELLS), 1.0)
    assert runs == [1.2] and held[1.2] == (1e-7, 3.2e-6, 3.2e-6, (0.3, 0.3))
    assert held[0.8][0] == pytest.approx(16.5e-6 / 0.8 / 32) and set(starts) == {0, 1}


def test_pump_seeds_without_nominal_points_take_the_sweep(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SIGMA_VT1", "0.015")
    corner = PrintingCorner(tmp_path, lambda name, deck: pytest.fail("no operating point without a start"))
    monkeypatch.setattr(blocks, "pump_seed_currents",
                        lambda corner, name, netlist, text, labels, nodesets=(), print_all=False: ({labels[0]: 2e-6}, ""))
    assert model_bench.pump_seeds(corner, cell_text(MODEL_CELLS), {}, seeds=(3,)) == {3: 2e-6}
