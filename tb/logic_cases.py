"""Case files of the logic bench: reading, checking and the band maps they ask for."""

import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SCENARIOS = ("lock", "relock", "ref_stop", "shutdown", "registers", "pump_codes", "write_during", "lock_loss",
             "fail_write", "reset_phases")
OUTCOMES = ("lock", "cal_fail")
CORNERS = ("tt", "ss", "ff")
N_VALUES = tuple(range(8, 17, 2))
BANDS = 8

TOP_KEYS = {"name", "scenario", "corner", "n", "steps", "expect", "band_map", "run_us", "hold_us", "dwell_us",
            "jitter", "seed", "override_band", "ref_stop_cycles", "icp_trim", "about", "tap_error", "passives",
            "scale", "write_state", "write", "disturb_pct", "release_phases"}
EXPECT_KEYS = {"outcome", "band", "band_step", "never_locked_band", "max_lock_us", "max_relock_us", "clamp",
               "difference", "calibrations", "search", "bands"}
WRITE_STATES = {"ref_return": 10, "ref_start": 5, "slew": 6, "return_to_zero": 14}
BAND_MAP_KEYS = {"scale", "shift_ghz", "edge_band", "edge_side", "edge_short_pct", "top_short_pct"}


class CaseError(ValueError):
    pass


@dataclass
class Expect:
    outcome: str = "lock"
    band: int | None = None
    band_step: bool | None = None
    never_locked_band: int | None = None
    max_lock_us: float | None = None
    max_relock_us: float | None = None
    clamp: bool = False
    difference: int | None = None
    calibrations: int | None = None
    search: bool | None = None
    bands: list | None = None


@dataclass
class Case:
    name: str
    scenario: str
    corner: str = "tt"
    n: int = 16
    steps: list = field(default_factory=list)
    expect: Expect = field(default_factory=Expect)
    band_map: dict = field(default_factory=dict)
    run_us: float = 6.0
    hold_us: float = 0.5
    dwell_us: float = 0.3
    jitter: float = 0.0
    seed: int = 1
    override_band: int | None = None
    ref_stop_cycles: int = 40
    icp_trim: list | None = None
    tap_error: tuple = (0, 0)
    passives: float = 1.0
    scale: int | None = None
    write_state: str | None = None
    write: dict | None = None
    disturb_pct: float | None = None
    release_phases: int | None = None
    path: str = ""

    @property
    def final_n(self):
        return self.steps[-1] if self.steps else self.n


def _number(value, what, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{what} must be a number, not {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise CaseError(f"{what} must lie in {low} to {high}, not {value!r}")
    return float(value)


def _integer(value, what, allowed):
    if isinstance(value, bool) or not isinstance(value, int) or value not in allowed:
        raise CaseError(f"{what} must be one of {list(allowed)}, not {value!r}")
    return value


def _band(value, what):
    return _integer(value, what, range(BANDS))


def parse(data, origin="case"):
    """A Case from a decoded TOML or JSON table; anything unknown or out of range is an error."""
    if not isinstance(data, dict):
        raise CaseError(f"{origin}: a case must be a table")
    unknown = set(data) - TOP_KEYS
    if unknown:
        raise CaseError(f"{origin}: unknown keys {sorted(unknown)}")
    for key in ("name", "scenario"):
        if key not in data:
            raise CaseError(f"{origin}: no {key}")
    name = data["name"]
    if not isinstance(name, str) or not name or not name.replace("_", "").replace("-", "").isalnum():
        raise CaseError(f"{origin}: name must be a word of letters, digits, - and _, not {name!r}")
    if data["scenario"] not in SCENARIOS:
        raise CaseError(f"{origin}: scenario must be one of {list(SCENARIOS)}, not {data['scenario']!r}")
    case = Case(name=name, scenario=data["scenario"], path=str(origin))

    if "corner" in data:
        if data["corner"] not in CORNERS:
            raise CaseError(f"{origin}: corner must be one of {list(CORNERS)}, not {data['corner']!r}")
        case.corner = data["corner"]
    if "n" in data:
        case.n = _integer(data["n"], f"{origin}: n", N_VALUES)
    steps = data.get("steps", [])
    if not isinstance(steps, list):
        raise CaseError(f"{origin}: steps must be a list of N values")
    case.steps = [_integer(step, f"{origin}: step", N_VALUES) for step in steps]
    if case.scenario == "relock" and not case.steps:
        raise CaseError(f"{origin}: a relock case needs steps")
    for key, low, high in (("run_us", 0.1, 100.0), ("hold_us", 0.0, 20.0), ("dwell_us", 0.0, 20.0),
                           ("jitter", 0.0, 0.5)):
        if key in data:
            setattr(case, key, _number(data[key], f"{origin}: {key}", low, high))
    if "seed" in data:
        case.seed = _integer(data["seed"], f"{origin}: seed", range(2 ** 31))
    if "override_band" in data:
        case.override_band = _band(data["override_band"], f"{origin}: override_band")
    if "ref_stop_cycles" in data:
        case.ref_stop_cycles = _integer(data["ref_stop_cycles"], f"{origin}: ref_stop_cycles", range(8, 1001))
    if "icp_trim" in data:
        trim = data["icp_trim"]
        if not isinstance(trim, list) or len(trim) != BANDS:
            raise CaseError(f"{origin}: icp_trim must list {BANDS} trims, one a band")
        case.icp_trim = [_integer(value, f"{origin}: icp_trim", range(64)) for value in trim]
    if case.scenario == "registers" and case.icp_trim is None:
        raise CaseError(f"{origin}: a registers case needs the expected icp_trim table")
    if "tap_error" in data:
        error = data["tap_error"]
        if not isinstance(error, list) or len(error) != 2:
            raise CaseError(f"{origin}: tap_error must give the count error at +0.1 V and at -0.1 V")
        case.tap_error = tuple(_integer(value, f"{origin}: tap_error", range(-1, 2)) for value in error)
    if "passives" in data:
        case.passives = _number(data["passives"], f"{origin}: passives", 0.5, 1.5)
    if "scale" in data:
        case.scale = _integer(data["scale"], f"{origin}: scale", range(32))
    if "disturb_pct" in data:
        case.disturb_pct = _number(data["disturb_pct"], f"{origin}: disturb_pct", -20.0, 20.0)
    if "release_phases" in data:
        case.release_phases = _integer(data["release_phases"], f"{origin}: release_phases", range(1, 33))
    if case.scenario == "reset_phases" and case.release_phases is None:
        raise CaseError(f"{origin}: a reset_phases case needs release_phases")
    if case.scenario == "lock_loss" and case.disturb_pct is None:
        raise CaseError(f"{origin}: a lock_loss case needs disturb_pct")
    if case.scenario == "write_during":
        if data.get("write_state") not in WRITE_STATES:
            raise CaseError(f"{origin}: write_state must be one of {sorted(WRITE_STATES)}")
        case.write_state = data["write_state"]
        write = data.get("write")
        if not isinstance(write, dict) or set(write) - {"n", "override_band"} or not write:
            raise CaseError(f"{origin}: write must give n or override_band")
        if "n" in write:
            _integer(write["n"], f"{origin}: write.n", N_VALUES)
        if "override_band" in write:
            _band(write["override_band"], f"{origin}: write.override_band")
        case.write = dict(write)
    if case.scenario == "fail_write" and not case.steps:
        raise CaseError(f"{origin}: a fail_write case needs the N written after cal_fail in steps")
    if "about" in data and not isinstance(data["about"], str):
        raise CaseError(f"{origin}: about must be text")

    expect = data.get("expect", {})
    if not isinstance(expect, dict):
        raise CaseError(f"{origin}: expect must be a table")
    unknown = set(expect) - EXPECT_KEYS
    if unknown:
        raise CaseError(f"{origin}: unknown expect keys {sorted(unknown)}")
    if "outcome" in expect and expect["outcome"] not in OUTCOMES:
        raise CaseError(f"{origin}: outcome must be one of {list(OUTCOMES)}, not {expect['outcome']!r}")
    case.expect = Expect(outcome=expect.get("outcome", "lock"))
    for key in ("band", "never_locked_band"):
        if key in expect:
            setattr(case.expect, key, _band(expect[key], f"{origin}: expect.{key}"))
    if "difference" in expect:
        case.expect.difference = _integer(expect["difference"], f"{origin}: expect.difference", range(-511, 512))
    if "calibrations" in expect:
        case.expect.calibrations = _integer(expect["calibrations"], f"{origin}: expect.calibrations", range(0, 10))
    if "bands" in expect:
        bands = expect["bands"]
        if not isinstance(bands, list) or not bands:
            raise CaseError(f"{origin}: expect.bands must list the bands closed in, in order")
        case.expect.bands = [_band(value, f"{origin}: expect.bands") for value in bands]
    for key in ("band_step", "clamp", "search"):
        if key in expect:
            if not isinstance(expect[key], bool):
                raise CaseError(f"{origin}: expect.{key} must be true or false")
            setattr(case.expect, key, expect[key])
    for key in ("max_lock_us", "max_relock_us"):
        if key in expect:
            setattr(case.expect, key, _number(expect[key], f"{origin}: expect.{key}", 0.01, 100.0))

    band_map = data.get("band_map", {})
    if not isinstance(band_map, dict):
        raise CaseError(f"{origin}: band_map must be a table")
    unknown = set(band_map) - BAND_MAP_KEYS
    if unknown:
        raise CaseError(f"{origin}: unknown band_map keys {sorted(unknown)}")
    if "scale" in band_map:
        _number(band_map["scale"], f"{origin}: band_map.scale", 0.3, 3.0)
    if "shift_ghz" in band_map:
        shift = band_map["shift_ghz"]
        if not isinstance(shift, list) or len(shift) != BANDS:
            raise CaseError(f"{origin}: band_map.shift_ghz must list {BANDS} shifts")
        for value in shift:
            _number(value, f"{origin}: band_map.shift_ghz", -3.0, 3.0)
    edge = [key for key in ("edge_band", "edge_side", "edge_short_pct") if key in band_map]
    if edge and len(edge) != 3:
        raise CaseError(f"{origin}: band_map needs edge_band, edge_side and edge_short_pct together")
    if edge:
        _band(band_map["edge_band"], f"{origin}: band_map.edge_band")
        if band_map["edge_side"] not in ("top", "bottom"):
            raise CaseError(f"{origin}: band_map.edge_side must be top or bottom")
        _number(band_map["edge_short_pct"], f"{origin}: band_map.edge_short_pct", 0.0, 20.0)
    if "top_short_pct" in band_map:
        _number(band_map["top_short_pct"], f"{origin}: band_map.top_short_pct", 0.0, 50.0)
    case.band_map = dict(band_map)
    return case


def load(path):
    """Read one case file, TOML or JSON by its suffix."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CaseError(f"{path}: cannot read the case ({error.strerror})") from None
    try:
        if path.suffix == ".json":
            data = json.loads(text)
        elif path.suffix == ".toml":
            data = tomllib.loads(text)
        else:
            raise CaseError(f"{path}: a case file is .toml or .json")
    except (json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: not a readable case ({error})") from None
    return parse(data, str(path))


def load_all(paths):
    cases = [load(path) for path in paths]
    names = [case.name for case in cases]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CaseError(f"case names repeat: {repeated}")
    return cases


def band_table(case, band_vdiff, band_freq, f_ref, vdiff_limit):
    """The band curves (Hz) that the case asks for, from the corner's table."""
    table = [list(map(float, row)) for row in band_freq]
    spec = case.band_map
    target = case.final_n * f_ref

    def at(row, volts):
        # straight-line extension past the ends, as the model does
        if volts <= band_vdiff[0]:
            slope = (row[1] - row[0]) / (band_vdiff[1] - band_vdiff[0])
            return row[0] + slope * (volts - band_vdiff[0])
        if volts >= band_vdiff[-1]:
            slope = (row[-1] - row[-2]) / (band_vdiff[-1] - band_vdiff[-2])
            return row[-1] + slope * (volts - band_vdiff[-1])
        for k in range(len(band_vdiff) - 1):
            if band_vdiff[k] <= volts <= band_vdiff[k + 1]:
                share = (volts - band_vdiff[k]) / (band_vdiff[k + 1] - band_vdiff[k])
                return row[k] + share * (row[k + 1] - row[k])
        raise CaseError("band_vdiff is not rising")

    scale = float(spec.get("scale", 1.0))
    table = [[value * scale for value in row] for row in table]
    for band, shift in enumerate(spec.get("shift_ghz", [0.0] * BANDS)):
        table[band] = [value + shift * 1e9 for value in table[band]]

    # every band scaled so that the top of band 7 misses the target by the given share
    if "top_short_pct" in spec:
        top = at(table[-1], vdiff_limit)
        factor = target * (1 - spec["top_short_pct"] / 100) / top
        table = [[value * factor for value in row] for row in table]

    # one band moved so that one end of its control range misses the target by the given share
    if "edge_band" in spec:
        band = spec["edge_band"]
        short = spec["edge_short_pct"] / 100
        if spec["edge_side"] == "top":
            shift = target * (1 - short) - at(table[band], vdiff_limit)
        else:
            shift = target * (1 + short) - at(table[band], -vdiff_limit)
        table[band] = [value + shift for value in table[band]]

    for row in table:
        if any(value <= 0 for value in row):
            raise CaseError(f"{case.name}: the band map reaches zero frequency")
    return table
