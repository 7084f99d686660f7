"""Model testbench: block measurements at the corner, linear analysis, and the logic's RTL around the loop model."""

import json
import os
import re
import subprocess
import sys

import numpy as np

import blocks
import linear
import loop_model
from pll import ROOT, SimulationFailed

F_REF = 300e6
N_VALUES = range(8, 17, 2)
SPREAD = (0.8, 1.0, 1.2)
R_NOMINAL = 17.5e3
C1_NOMINAL = 5.7e-12
SPACING = 21
KVCO_REFERENCE = 3e9
VDIFF_LIMIT = 0.2
RUNNER = ROOT / "tb" / "run.py"
PYTHON = ROOT / "build" / "venv" / "bin" / "python"

# area estimate: ASAP7 fin pitch 27 nm and contacted gate pitch 54 nm; a one-finger FinFET of n fins
# takes n + 2 fin pitches by two gate pitches, and the filter's capacitors take 10 fF/um2
FIN_PITCH = 27e-3
GATE_PITCH = 54e-3
CAP_DENSITY = 10e-15
ANALOG_TOP = "pll_top"


def lock_point(volts, hertz, target):
    """Vdiff (V) at which a band reaches target on a cubic through its points, and the slope there (Hz/V)."""
    fit = np.polyfit(volts, hertz, 3)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, 0, target])) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if -VDIFF_LIMIT <= root <= VDIFF_LIMIT]
    if inside:
        vdiff, reaches = min(inside, key=abs), True
    else:
        vdiff, reaches = (VDIFF_LIMIT if target > np.polyval(fit, 0.0) else -VDIFF_LIMIT), False
    return vdiff, float(np.polyval(np.polyder(fit), vdiff)), reaches


def lock_band(centres, target):
    """The band whose mid-control frequency lies nearest the target, as the logic's search chooses it."""
    return min(range(len(centres)), key=lambda band: abs(centres[band] - target))


def loop_cases(maps, icp_units, div_delay, pole, codes=None, kvco_reference=None):
    """fc and phase margin at every even N, its band of lock, and R and C each at 0.8, 1.0 and 1.2 of nominal.

    icp is codes[(N, band)], the logic's own pump code, or 2N without codes. With kvco_reference it is the
    code that a start-up loop-gain measurement would set: 2N scaled by kvco_reference over the band's Kvco at
    the lock point, rounded, at most 63.
    """
    cases = []
    for res_factor in SPREAD:
        table = np.array(maps[res_factor])
        centres = table[:, blocks.VDIFF_POINTS.index(0.0)]
        for cap_factor in SPREAD:
            for n in N_VALUES:
                target = n * F_REF
                band = lock_band(centres, target)
                vdiff, kvco, reaches = lock_point(np.array(blocks.VDIFF_POINTS), table[band], target)
                c1 = C1_NOMINAL * cap_factor
                if kvco_reference is not None:
                    code = min(63, round(2 * n * kvco_reference / kvco))
                elif codes is not None:
                    code = codes[(n, band)]
                else:
                    code = 2 * n
                gain = linear.LoopGain(icp=code * icp_units[res_factor], kvco=kvco, n=n, r=R_NOMINAL * res_factor,
                                       c1=c1, c2=c1 / SPACING, f_ref=F_REF, v2i_pole=pole,
                                       delay=1 / (2 * F_REF) + div_delay)
                cases.append({
                    "name": f"N {n}, band {band}, R x{res_factor:.1f}, C x{cap_factor:.1f}",
                    "n": n, "band": band, "res_factor": res_factor, "cap_factor": cap_factor, "vdiff": vdiff,
                    "reaches": reaches, "kvco": kvco, "code": code, "icp": gain.icp, "gain": gain,
                    "fc": gain.unity_gain(), "pm": gain.phase_margin(),
                })
    return cases


def bode_plot(path, cases, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.geomspace(1e5, 3e8, 400)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for label, case in cases:
        response = case["gain"].open_loop(frequency)
        upper.semilogx(frequency / 1e6, 20 * np.log10(np.abs(response)), label=label)
        line, = lower.semilogx(frequency / 1e6, np.degrees(np.unwrap(np.angle(response))), label=label)
        upper.plot(case["fc"] / 1e6, 0, "o", color=line.get_color(), markersize=3)
        lower.plot(case["fc"] / 1e6, case["pm"] - 180, "o", color=line.get_color(), markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    lower.axhline(-180 + 55, color="grey", linewidth=0.5, linestyle=":")
    upper.set_ylabel("|L| (dB)")
    lower.set_ylabel("phase of L (deg)")
    lower.set_xlabel("frequency (MHz)")
    lower.set_ylim(-270, -90)
    upper.legend(fontsize=7)
    upper.set_title(f"pohaku-ring open-loop gain, {corner_name} (model on measured blocks)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def instance_fins(cells):
    """Fins of every FinFET under each subcircuit, and its subcircuit instances, from the cells' netlists."""
    devices, children = {}, {}
    for path in sorted(cells.glob("*.sp")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                devices[name], children[name] = [], []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Nn":
                fins = [int(word.split("=")[1]) for word in words if word.startswith("nfin=")]
                if len(fins) != 1:
                    raise ValueError(f"{path.name}: {words[0]} has no single nfin")
                devices[name].append(fins[0])
            elif name and words[0][0] in "Xx":
                children[name].append(words[-1])
    return devices, children


def device_area(top, devices, children):
    """um2 of every FinFET under top."""
    if top not in devices:
        raise ValueError(f"no subcircuit {top} among the cells")
    own = sum((fins + 2) * FIN_PITCH * 2 * GATE_PITCH for fins in devices[top])
    return own + sum(device_area(child, devices, children) for child in children[top])


def analog_area():
    devices, children = instance_fins(ROOT / "cells")
    capacitance = 0.0
    for line in (ROOT / "cells" / "lpf.sp").read_text().splitlines():
        match = re.match(r"^C(zero|pole|ground_fst|ground_slw)\s+\S+\s+\S+\s+\{(.*)\}", line)
        if match:
            # the netlist's own arithmetic, at nominal capacitance
            capacitance += eval(match[2], {"__builtins__": {}}, {"cap_factor": 1.0})
    if capacitance < 5e-12:
        raise ValueError(f"the filter's capacitors add up to {capacitance * 1e12:.2f} pF; lpf.sp was not read")
    # the oscillator bias's filter capacitors, written as {5p*cap_factor}
    filters = 0.0
    for line in (ROOT / "cells" / "vco_bias.sp").read_text().splitlines():
        match = re.match(r"^Cf_\w+\s+\S+\s+\S+\s+\{([0-9.]+)p\*cap_factor\}", line)
        if match:
            filters += float(match[1]) * 1e-12
    if filters <= 0:
        raise ValueError("vco_bias.sp has no bias filter capacitor")
    capacitance += filters
    return device_area(ANALOG_TOP, devices, children), capacitance / CAP_DENSITY


def write_cases(folder, corner_key):
    """Lock from reset at every even N and relock after steps of 2 up and down, as case files of the logic bench."""
    paths = []
    for n in N_VALUES:
        paths.append(("lock", n, None))
        for step in (2, -2):
            if n + step in N_VALUES:
                paths.append(("relock", n, n + step))
    files = []
    for scenario, n, to in paths:
        name = f"model_lock_n{n}" if scenario == "lock" else f"model_relock_n{n}_to_n{to}"
        case = {"name": name, "scenario": scenario, "corner": corner_key, "n": n, "expect": {"outcome": "lock"},
                "about": "the model bench's corner parameters"}
        if to is not None:
            case["steps"] = [to]
        path = folder / "cases" / f"{name}.json"
        path.parent.mkdir(exist_ok=True)
        path.write_text(json.dumps(case, indent=1) + "\n")
        files.append(path)
    return files


def run_logic(corner, parameters, corner_key):
    """The logic's RTL around the model at this corner's parameters, through the logic bench's runner."""
    if not RUNNER.is_file():
        raise SimulationFailed(f"the logic bench's runner {RUNNER.relative_to(ROOT)} is not there, so lock_us and "
                               "relock_us cannot be measured")
    folder = corner.folder
    (folder / "loop_parameters.json").write_text(parameters.to_json() + "\n")
    cases = write_cases(folder, corner_key)
    out = folder / "logic"
    command = [str(PYTHON), str(RUNNER), "--parameters", str(folder / "loop_parameters.json")]
    for path in cases:
        command += ["--case", str(path)]
    command += ["--out", str(out)]
    before = os.times()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = os.times()
    corner.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    print(done.stdout, end="")
    if done.returncode != 0:
        raise SimulationFailed(f"the logic bench's runner exited with {done.returncode}; see {folder / 'logic.log'}")
    try:
        results = json.loads((out / "results.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SimulationFailed(f"the logic bench wrote no readable results.json ({error})") from None
    return results, cases


def code_table(results, name="pump_codes"):
    """{(N, band): icp} from the pump_codes case's result; a missing, failed or garbled table fails."""
    result = results.get(name)
    if not isinstance(result, dict) or not result.get("passed"):
        detail = result.get("detail", "failed") if isinstance(result, dict) else "no result"
        raise SimulationFailed(f"the logic's pump codes were not read: {detail}")
    table = result.get("icp_table")
    if not isinstance(table, dict) or sorted(table) != sorted(str(n) for n in N_VALUES):
        raise SimulationFailed(f"the pump code table does not cover N = {list(N_VALUES)}: {table!r}")
    codes = {}
    for n in N_VALUES:
        row = table[str(n)]
        if (not isinstance(row, list) or len(row) != blocks.BANDS
                or any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 64 for code in row)):
            raise SimulationFailed(f"the pump codes at N = {n} are not {blocks.BANDS} codes of 0 to 63: {row!r}")
        codes.update({(n, band): code for band, code in enumerate(row)})
    return codes


def pump_codes(corner):
    """The auto pump code that the RTL sets at every even N and band, read from STATUS through the logic's runner."""
    if not RUNNER.is_file():
        raise SimulationFailed(f"the logic bench's runner {RUNNER.relative_to(ROOT)} is not there, so the pump "
                               "codes cannot be read")
    path = corner.folder / "cases" / "pump_codes.json"
    path.parent.mkdir(exist_ok=True)
    path.write_text(json.dumps({"name": "pump_codes", "scenario": "pump_codes",
                                "about": "icp in use at every N and band, for the linear analysis"}, indent=1) + "\n")
    out = corner.folder / "pump_codes"
    command = [str(PYTHON), str(RUNNER), "--case", str(path), "--out", str(out)]
    before = os.times()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = os.times()
    corner.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
    (corner.folder / "pump_codes.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationFailed(f"the logic bench's runner exited with {done.returncode}; see "
                               f"{corner.folder / 'pump_codes.log'}")
    try:
        results = json.loads((out / "results.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SimulationFailed(f"the pump code run wrote no readable results.json ({error})") from None
    return code_table(results)


def logic_figures(results, names):
    """Worst lock and relock times (us) and the case of each; a case missing, failed or without its time fails."""
    worst = {}
    misses = []
    for name in names:
        if name not in results:
            misses.append(f"{name}: no result")
            continue
        result = results[name]
        key = "lock_us" if name.startswith("model_lock") else "relock_us"
        value = result.get(key)
        if not result.get("passed") or not isinstance(value, (int, float)) or not np.isfinite(value):
            misses.append(f"{name}: {result.get('detail', 'failed')}")
            continue
        if key not in worst or value > worst[key][0]:
            worst[key] = (float(value), name)
    return worst, misses


def model(corner):
    """The model bench; pll.py runs as the main module, so its failures are caught here under this module's names."""
    try:
        measure_and_analyse(corner)
    except (SimulationFailed, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


def measure_and_analyse(corner):
    corner_key = corner.name.split("_")[0]
    own_res = float(os.environ.get("SIGNOFF_RES_FACTOR", "nan"))
    own_cap = float(os.environ.get("SIGNOFF_CAP_FACTOR", "nan"))
    if not np.isfinite(own_res) or not np.isfinite(own_cap):
        raise SimulationFailed("SIGNOFF_RES_FACTOR and SIGNOFF_CAP_FACTOR must be set by signoff")

    # blocks at R x 0.8, 1.0 and 1.2, since the bias and the V2I follow the filter's resistor type
    maps, icp_units = {}, {}
    for res_factor in SPREAD:
        override = None if abs(res_factor - own_res) < 1e-9 else res_factor
        icp_units[res_factor], up, dn, common = blocks.pump_current(corner, override)
        maps[res_factor] = blocks.band_map(corner, res_factor=override)
        print(f"R x{res_factor:.1f}: Icp {icp_units[res_factor] * 1e6:.4f} uA a code (UP {up * 1e6:.2f} uA, DN "
              f"{dn * 1e6:.2f} uA at code {blocks.CODE}, common mode {common[0]:.3f} V), Icp x R "
              f"{icp_units[res_factor] * R_NOMINAL * res_factor * 1e3:.2f} mV a code, cpu {corner.cpu:.0f} s")
        for band, row in enumerate(maps[res_factor]):
            print(f"  band {band}: " + " ".join(f"{value / 1e9:.4f}" for value in row) + " GHz at Vdiff "
                  + " ".join(f"{v:+.1f}" for v in blocks.VDIFF_POINTS))

    table = np.array(maps[SPREAD[1]])
    band_48 = lock_band(table[:, blocks.VDIFF_POINTS.index(0.0)], 16 * F_REF)
    reset = blocks.pfd_reset(corner)
    windows = blocks.lockdet_windows(corner)
    delay, counts = blocks.divider_delay(corner, band_48)
    pole, poles = blocks.v2i_pole(corner, band_48)
    print(f"PFD reset overlap {reset * 1e12:.1f} ps; divider delay {delay * 1e12:.1f} ps from the ring's crossing, "
          f"ring cycles between divided edges {counts}; V2I pole {pole / 1e9:.2f} GHz in band {band_48} (tail "
          f"{poles[0] / 1e9:.2f}, load gate {poles[1] / 1e9:.2f} GHz); cpu {corner.cpu:.0f} s")
    print(f"lock detector flags late above {windows['late'] * 1e12:.1f} ps and early above "
          f"{windows['early'] * 1e12:.1f} ps (within 12.5 ps); cpu {corner.cpu:.0f} s")

    # linear analysis at the pump code that the logic sets for each N and band
    codes = pump_codes(corner)
    for n in N_VALUES:
        print(f"icp from the logic at N = {n:2d}, bands 0 to 7: " + " ".join(f"{codes[(n, band)]:2d}"
                                                                         for band in range(blocks.BANDS)))
    cases = loop_cases(maps, icp_units, delay, pole, codes)
    print("N  band  R     C     Vdiff(mV)  Kvco(GHz/V)  icp  Icp(uA)  fc(MHz)  pm(deg)")
    for case in cases:
        print(f"{case['n']:2d}  {case['band']}     x{case['res_factor']:.1f}  x{case['cap_factor']:.1f}  "
              f"{case['vdiff'] * 1e3:+7.1f}{'' if case['reaches'] else '!'}   {case['kvco'] / 1e9:6.3f}       "
              f"{case['code']:2d}  {case['icp'] * 1e6:6.2f}   {case['fc'] / 1e6:6.2f}   {case['pm']:5.1f}")
    short = [case["name"] for case in cases if not case["reaches"]]
    if short:
        print("bands of lock that do not reach the target within Vdiff +-0.2 V (marked !): " + "; ".join(short))
    low = linear.worst(cases, "fc", min)
    high = linear.worst(cases, "fc", max)
    margin = linear.worst(cases, "pm", min)
    print(f"least fc at {low['name']}, greatest fc at {high['name']}, least phase margin at {margin['name']}")
    print(f"bw_min_mhz = {low['fc'] / 1e6:.3f}")
    print(f"bw_max_mhz = {high['fc'] / 1e6:.3f}")
    print(f"pm_min_deg = {margin['pm']:.2f}")
    scaled = loop_cases(maps, icp_units, delay, pole, kvco_reference=KVCO_REFERENCE)
    print(f"with icp scaled at start-up to a {KVCO_REFERENCE / 1e9:.0f} GHz/V reference (not a row): fc "
          f"{linear.worst(scaled, 'fc', min)['fc'] / 1e6:.2f} to {linear.worst(scaled, 'fc', max)['fc'] / 1e6:.2f} MHz, "
          f"least phase margin {linear.worst(scaled, 'pm', min)['pm']:.2f} deg at {linear.worst(scaled, 'pm', min)['name']}")
    nominal_case = next(case for case in cases if case["n"] == 16 and case["res_factor"] == 1.0
                        and case["cap_factor"] == 1.0)
    bode_plot(corner.folder / "bode.png", [("N 16, R and C nominal", nominal_case),
                                           (f"least margin: {margin['name']}", margin)], corner.name)

    # area
    devices, capacitors = analog_area()
    print(f"analog area: devices {devices:.1f} um2, loop and bias filter capacitors {capacitors:.1f} um2 at "
          f"{CAP_DENSITY * 1e15:.0f} fF/um2")
    print(f"analog_area_um2 = {devices + capacitors:.1f}")

    # the logic's RTL around the model at this corner's parameters
    index = SPREAD.index(min(SPREAD, key=lambda factor: abs(factor - own_res)))
    parameters = loop_model.LoopParameters(
        f_ref=F_REF, icp_unit=icp_units[SPREAD[index]], r=R_NOMINAL * own_res, c1=C1_NOMINAL * own_cap,
        c2=C1_NOMINAL * own_cap / SPACING, band_vdiff=list(blocks.VDIFF_POINTS), band_freq=maps[SPREAD[index]],
        div_delay=delay, pfd_reset=reset, v2i_pole=pole, vdiff_limit=VDIFF_LIMIT,
        lockdet_window=(windows["late"] + windows["early"]) / 2, lockdet_late=windows["late"],
        lockdet_early=windows["early"], corner=corner_key)
    print(f"cpu: {corner.cpu:.0f} s of block measurements and analysis at {corner.name}")

    # A missing runner or a case without lock leaves its figure unprinted, so its row fails as not measured,
    # while the rows above are still read.
    try:
        results, case_files = run_logic(corner, parameters, corner_key)
    except SimulationFailed as failure:
        print(f"lock_us and relock_us not measured: {failure}")
        print(f"model bench: lock_us and relock_us not measured: {failure}", file=sys.stderr)
        print(f"cpu: {corner.cpu:.0f} s at {corner.name}")
        return
    worst, misses = logic_figures(results, [path.stem for path in case_files])
    for key in ("lock_us", "relock_us"):
        missed = [miss for miss in misses if miss.startswith("model_lock" if key == "lock_us" else "model_relock")]
        if missed:
            print(f"{key} not measured, cases without a lock: " + "; ".join(missed))
            print(f"model bench: {key} not measured: " + "; ".join(missed), file=sys.stderr)
        elif key in worst:
            print(f"worst {key.split('_')[0]} at {worst[key][1]}")
            print(f"{key} = {worst[key][0]:.3f}")
    print(f"cpu: {corner.cpu:.0f} s at {corner.name}")
