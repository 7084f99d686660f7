"""Block measurements for the loop model, each a short ngspice run of this corner's netlist."""

import re

import numpy as np

import measure
import pump_bench
from pll import FAILED, OSCILLATOR, SimulationFailed, bias_preset, bits

BANDS = 8
VDIFF_POINTS = (-0.2, -0.1, 0.0, 0.1, 0.2)
SETTLE = 0.3e-9
START = 1.0e-9
# band 0 at ff stops on "Timestep too small" at 8 ps and runs at 5 ps
LONGEST_STEP = 5e-12
CYCLES = 4
CODE = 32


def parameter_lines(res_factor):
    """A res_factor apart from the corner's own; ngspice keeps the last .param of a name."""
    return [] if res_factor is None else [f".param res_factor={res_factor}"]


def steps(points, settle, windows, start, vdd):
    """PWL of FST and SLW that holds each Vdiff for settle and its window, common mode at vdd/2."""
    fst, slw, spans = [], [], []
    t = 0.0
    for index, (vdiff, window) in enumerate(zip(points, windows)):
        begin = 0.0 if index == 0 else t + 10e-12
        fst += [(begin, vdd / 2 + vdiff / 2)]
        slw += [(begin, vdd / 2 - vdiff / 2)]
        t = (start if index == 0 else t) + settle + window
        fst += [(t, vdd / 2 + vdiff / 2)]
        slw += [(t, vdd / 2 - vdiff / 2)]
        spans.append((t - window, t))
    text = lambda pairs: "pwl(" + " ".join(f"{time:.4e} {volts:.5f}" for time, volts in pairs) + ")"
    return text(fst), text(slw), spans, t


def band_deck(corner, band, points, res_factor, step, windows):
    """The vco at one band over a Vdiff staircase, loaded by both c2c copies and div2, from a preset start."""
    vdd = corner.vdd
    fst, slw, windows, stop = steps(points, SETTLE, windows, START, vdd)
    lines = [f"* vco band {band} over Vdiff {', '.join(f'{v:+.2f}' for v in points)} V", corner.includes("vco")]
    lines += parameter_lines(res_factor)
    lines += [f"Vdd vdd 0 {vdd}", f"Vfst fst 0 {fst}", f"Vslw slw 0 {slw}", "Vpd pd 0 0", "Vrst rst 0 0"]
    lines += bits("band", band, 3, vdd)
    lines += [
        *OSCILLATOR,
        "xdiv2 vdd 0 clk_div rst div_q div_qb div2",
        # the output buffer's clock input stands as a kit-sized inverter
        f"Nload_p load clk_vco vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07",
        f"Nload_n load clk_vco 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "vco_p", "vco_n", "clk_div", "clk_vco",
                                                         "div_q", "div_qb", "load")]
    name = f"band{band}_{'r' if res_factor is None else f'r{res_factor:.2f}'}"
    lines += [
        f".ic v(vco_p)={vdd} v(vco_n)={vdd - 0.25}",
        bias_preset(corner, band=band, vdiff=points[0], params=parameter_lines(res_factor)),
        # no operating point, as in the loop run: div2 has none at ff
        f".tran {step:.3e} {stop:.4e} 0 {step:.3e} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.txt v(vco_p) v(vco_n)", ".endc", ".end",
    ]
    return name, "\n".join(lines) + "\n", windows


def frequencies(time, difference, windows):
    """Mean frequency in each window from the rising zero crossings of the ring's differential output."""
    edges = measure.crossings(time, difference, 0.0, "rise")
    result = []
    for begin, end in windows:
        inside = edges[(edges >= begin) & (edges <= end)]
        if len(inside) < 3:
            raise ValueError(f"fewer than three ring cycles between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return result


def band_curve(corner, band, points=VDIFF_POINTS, res_factor=None):
    """Frequency (Hz) of one band at each Vdiff point, with a time step of about 1/50 of the fastest period."""
    top = (3.5 + 0.47 * band) * 1e9
    # windows of four cycles of a band that falls to half its top at Vdiff -0.2 V
    stretch = 1.0
    for _ in range(4):
        step = min(1 / (50 * top), LONGEST_STEP)
        windows = [stretch * CYCLES / (top * (1 - 0.5 * (0.2 - vdiff) / 0.4)) for vdiff in points]
        name, deck, spans = band_deck(corner, band, points, res_factor, step, windows)
        try:
            corner.simulate(name, deck, [f"{name}.txt"])
        except SimulationFailed as failure:
            if "imestep too small" not in str(failure):
                raise
            top *= 1.6
            continue
        waves = measure.read_waveforms(corner.folder / f"{name}.txt")
        try:
            result = frequencies(waves["time"], waves["v(vco_p)"] - waves["v(vco_n)"], spans)
        except ValueError as error:
            if "fewer than three" not in str(error) or stretch > 3:
                raise SimulationFailed(f"{name}: {error}") from None
            stretch *= 2
            continue
        if step <= 1 / (40 * max(result)):
            return result
        top = max(result) * 1.1
    raise SimulationFailed(f"{name}: no run of the band gave a time step and windows that fit its frequencies")


def band_map(corner, points=VDIFF_POINTS, res_factor=None):
    return [band_curve(corner, band, points, res_factor) for band in range(BANDS)]


def pump_deck(corner, res_factor):
    """cp at code 32 with UP alone, then DN alone, into the filter with Vdiff held at 0; the bias supplies it."""
    vdd = corner.vdd
    name = f"pump_{'r' if res_factor is None else f'r{res_factor:.2f}'}"
    lines = [f"* pump current at code {CODE}", corner.includes()]
    lines += parameter_lines(res_factor)
    lines += [f"Vdd vdd 0 {vdd}", "Vpd pd_drive 0 0", "Rpd pd_drive pd 2k", "Vpreset preset_drive 0 0",
              "Rpreset preset_drive preset 2k"]
    lines += bits("icp", CODE, 6, vdd)
    edge = 20e-12
    up = f"pwl(0 {vdd} 10n {vdd} {10e-9 + edge:.4e} 0)"
    dn = f"pwl(0 0 10n 0 {10e-9 + edge:.4e} {vdd})"
    lines += [
        f"Vup_drive up_drive 0 {up}", f"Vdn_drive dn_drive 0 {dn}",
        # UP and DN from CMOS inverters, as the PFD drives them
    ]
    for signal in ("up", "dn"):
        lines += [
            f"N{signal}b_p {signal}b {signal}_drive vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07",
            f"N{signal}b_n {signal}b {signal}_drive 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07",
            f"N{signal}_p {signal} {signal}b vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07",
            f"N{signal}_n {signal} {signal}b 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07",
        ]
    lines += [
        "xbias vdd 0 pd iref_cp iref_vco bias",
        "Nvco_ref iref_vco iref_vco vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07",
        "xcp vdd 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset 0 0 iref_cp fst slw cp",
        # Vdiff held at 0 by a floating source, so the common mode settles under the pump's own correction
        "Vhold fst slw 0",
        "xlpf vdd 0 fst slw lpf",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "up", "upb", "dn", "dnb", "fst", "slw")]
    lines += [
        f".ic v(fst)={vdd / 2} v(slw)={vdd / 2}",
        ".tran 20p 20n",
        ".meas tran up_current avg i(Vhold) from=8n to=10n",
        ".meas tran dn_current avg i(Vhold) from=18n to=20n",
        ".meas tran up_cm avg v(fst) from=8n to=10n",
        ".meas tran dn_cm avg v(fst) from=18n to=20n",
        ".end",
    ]
    return name, "\n".join(lines) + "\n"


def per_code(up, dn, what):
    """Pump current per code step (A) at code CODE from UP's and DN's currents (A), both positive."""
    if up <= 0 or dn <= 0:
        raise SimulationFailed(f"{what}: pump current has the wrong sign (UP {up:.3e} A, DN {dn:.3e} A)")
    return (up + dn) / 2 / CODE


def pump_current(corner, res_factor=None):
    """Pump current per code step (A): the mean of UP and DN at code 32, both nodes."""
    name, deck = pump_deck(corner, res_factor)
    text = corner.simulate(name, deck)
    values = {key: float(value) for key, value in re.findall(r"(?m)^(up_current|dn_current|up_cm|dn_cm)\s*=\s*(\S+)", text)}
    if len(values) != 4:
        raise SimulationFailed(f"{name}: the pump currents were not measured; see {corner.folder / (name + '.log')}")
    # UP drives current into FST, through the holding source and out of SLW
    up, dn = values["up_current"], -values["dn_current"]
    return per_code(up, dn, name), up, dn, (values["up_cm"], values["dn_cm"])


def pulsed_pump_current(corner):
    """Pump current (A) at code 32 that the loop sees, on nominal devices: the pump bench's slope of the net charge
    of a cycle against the edge offset, from the common mode that the pulses settle to. Returns it and that common
    mode (V)."""
    pulsed = pump_bench.Corner()
    text = corner.netlist.read_text()
    try:
        nodesets = pump_bench.nominal_nodesets(pulsed)
        _, charges, common = pump_bench.seed_error(pulsed, 0, text, nodesets)
        current = pump_bench.pump_current(pump_bench.OFFSETS, charges)
    except (pump_bench.SimulationFailed, ValueError) as failure:
        raise SimulationFailed(f"pulsed pump current: {failure}") from None
    finally:
        corner.cpu += pulsed.cpu
    return current, common


INVERTER = ("N{name}_p {out} {inp} vdd vdd pmos_rvt l=20n nfin={fins} {junction}\n"
            "N{name}_n {out} {inp} 0 0 nmos_rvt l=20n nfin={fins} {junction}")
JUNCTION = {1: "asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08",
            2: "asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07",
            4: "asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07"}


def inverter(name, inp, out, fins):
    return INVERTER.format(name=name, inp=inp, out=out, fins=fins, junction=JUNCTION[fins])


FLAGS_READ = 0.8e-9


def pfd_deck(corner, offset):
    """pfd and lockdet with the reference and divided clocks through inverters, the pump's switch gates as load."""
    vdd, period = corner.vdd, 1 / 300e6
    first = 1.2e-9
    lines = [f"* pfd reset overlap, divided edge {offset * 1e12:+.0f} ps from the reference", corner.includes()]
    # the lock detector's gate-capacitor fingers leave internal nodes that the operating point finds singular
    # hold clears both states before the first edges, so that they pair up
    lines += [".option rshunt=1e12 minbreak=1e-15", f"Vdd vdd 0 {vdd}", f"Vhold hold_drive 0 pwl(0 {vdd} 0.6n {vdd} 0.62n 0)",
              "Rhold hold_drive hold 2k"]
    for name, delay in (("ref", first), ("div", first + offset)):
        lines.append(f"V{name} {name}_src 0 pulse({vdd} 0 {delay:.4e} 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})")
        lines.append(inverter(f"{name}_drive", f"{name}_src", name, 4))
    lines += ["xpfd vdd 0 ref div hold up upb dn dnb pfd", "xlockdet vdd 0 ref div up dn early late lockdet"]
    for net in ("up", "upb", "dn", "dnb"):
        lines.append(inverter(f"{net}_load", net, f"{net}_gate", 4))
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("ref", "div", "up", "upb", "dn", "dnb", "early", "late", "hold",
                                                         "up_gate", "upb_gate", "dn_gate", "dnb_gate")]
    start = first + period - period / 4
    # The second pair's pulses end within 300 ps and its flags hold until the next pair, so the run stops
    # FLAGS_READ after that pair and before the clocks fall. Its steps up to there are those of a longer run.
    read = first + period + FLAGS_READ
    half = vdd / 2
    lines += [
        # The stop is printed in full to keep it off the 2 ps grid that starts at each edge, since a stop on
        # that grid left a last step of 1e-24 s that ngspice called too small.
        f".tran 2p {read + 50e-12:.6e}",
        f".meas tran up_ps integ par('1e12*u(v(up)-{half})') from={start:.4e} to={read:.4e}",
        f".meas tran dn_ps integ par('1e12*u(v(dn)-{half})') from={start:.4e} to={read:.4e}",
        f".meas tran early_flag find par('v(early)/{vdd}') at={read:.4e}",
        f".meas tran late_flag find par('v(late)/{vdd}') at={read:.4e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_past_gmin_warning(corner, name, deck):
    """Corner.simulate, except that a singular-matrix warning inside gmin stepping that then completes is no failure.

    The lock detector's gate-capacitor fingers leave internal nodes that gmin stepping reports as singular at
    ss, and the operating point still converges. Any other sign of a failed run still fails.
    """
    try:
        return corner.simulate(name, deck)
    except SimulationFailed as failure:
        text = (corner.folder / f"{name}.log").read_text()
        if "singular matrix" not in str(failure) or "gmin stepping completed" not in text:
            raise
        rest = re.sub(r"(?m)^Warning: singular matrix:.*$", "", text)
        if FAILED.search(rest):
            raise
        return text


def pfd_run(corner, offset):
    """UP and DN high times (s) and the early and late flags, with the divided edge offset from the reference."""
    name = f"pfd_{'late' if offset >= 0 else 'early'}_{abs(offset) * 1e12:.0f}"
    text = simulate_past_gmin_warning(corner, name, pfd_deck(corner, offset))
    values = {key: float(value) for key, value in
              re.findall(r"(?m)^(up_ps|dn_ps|early_flag|late_flag)\s*=\s*(\S+)", text)}
    if len(values) != 4:
        raise SimulationFailed(f"{name}: the PFD pulses were not measured; see {corner.folder / (name + '.log')}")
    return values["up_ps"] * 1e-12, values["dn_ps"] * 1e-12, values["early_flag"] > 0.5, values["late_flag"] > 0.5


def pfd_reset(corner):
    """PFD reset overlap (s): the shorter pulse with the divided edge 200 ps late and 200 ps early."""
    overlaps = []
    for offset in (200e-12, -200e-12):
        up, dn, early, late = pfd_run(corner, offset)
        longer, shorter = (up, dn) if offset > 0 else (dn, up)
        if not 0 < shorter < 150e-12 or abs(longer - shorter - abs(offset)) > 30e-12:
            raise SimulationFailed(f"PFD at {offset * 1e12:+.0f} ps: UP {up * 1e12:.1f} ps and DN {dn * 1e12:.1f} ps "
                                   "do not fit the offset")
        if (early, late) != (offset < 0, offset > 0):
            raise SimulationFailed(f"lock detector at {offset * 1e12:+.0f} ps: early {early}, late {late}")
        overlaps.append(shorter)
    return float(np.mean(overlaps))


def lockdet_windows(corner, steps=4):
    """Phase errors (s) above which the lock detector flags late and early, by bisection between 0 and 200 ps."""
    up, dn, early, late = pfd_run(corner, 0.0)
    if early or late:
        raise SimulationFailed(f"lock detector flags {'early' if early else 'late'} with the edges together")
    windows = {}
    for side, sign in (("late", 1), ("early", -1)):
        low, high = 0.0, 200e-12
        for _ in range(steps):
            middle = (low + high) / 2
            flags = pfd_run(corner, sign * middle)
            flagged = flags[3] if side == "late" else flags[2]
            low, high = (low, middle) if flagged else (middle, high)
        windows[side] = (low + high) / 2
    return windows


def divider_deck(corner, band, m, step):
    """vco, both c2c copies and the divider at N = 2 (m + 1), released from reset after 1 ns."""
    vdd = corner.vdd
    release = 0.5e-9
    stop = release + 4.3 * 2 * (m + 1) / 4.0e9
    lines = [f"* divider at m = {m} on the vco in band {band}", corner.includes("vco", "divider")]
    lines += [f"Vdd vdd 0 {vdd}", f"Vfst fst 0 {vdd / 2}", f"Vslw slw 0 {vdd / 2}", "Vpd pd 0 0",
              f"Vrst rst_drive 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 20e-12:.4e} 0)", "Rrst rst_drive rst 2k"]
    lines += bits("band", band, 3, vdd) + bits("m", m, 3, vdd)
    lines += [
        *OSCILLATOR,
        "xdivider vdd 0 clk_div rst m0 m1 m2 div_out divider",
        inverter("out_load", "clk_vco", "load", 4),
        # the PFD's and the lock detector's divided-clock inputs
        inverter("div_load", "div_out", "div_gate", 4),
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "vco_p", "vco_n", "clk_div", "clk_vco",
                                                         "div_out", "load", "div_gate", "rst")]
    lines += [
        f".ic v(vco_p)={vdd} v(vco_n)={vdd - 0.25}",
        bias_preset(corner, band=band),
        f".tran {step:.3e} {stop:.4e} 0 {step:.3e} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata divider.txt v(vco_p) v(vco_n) v(div_out)", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def divider_delay(corner, band, m=3):
    """Delay (s) from the ring's last rising crossing to each divided edge, and the VCO cycles between divided edges."""
    n = 2 * (m + 1)
    corner.simulate("divider", divider_deck(corner, band, m, 1 / (50 * 5.5e9)), ["divider.txt"])
    waves = measure.read_waveforms(corner.folder / "divider.txt")
    ring = measure.crossings(waves["time"], waves["v(vco_p)"] - waves["v(vco_n)"], 0.0, "rise")
    divided = measure.crossings(waves["time"], waves["v(div_out)"], corner.vdd / 2, "rise")
    # the first period after the reset may differ (see the divider's own notes), so it is left out
    divided = divided[1:]
    if len(divided) < 3:
        raise SimulationFailed(f"divider: {len(divided)} divided edges, three were needed; see {corner.folder / 'divider.log'}")
    delays, counts = [], []
    for edge in divided:
        before = ring[ring < edge]
        delays.append(edge - before[-1])
    for first, second in zip(divided, divided[1:]):
        counts.append(int(np.sum((ring > first) & (ring <= second))))
    if any(count != n for count in counts):
        raise SimulationFailed(f"divider: {counts} ring cycles between divided edges at N = {n}")
    return float(np.mean(delays)), counts


def v2i_deck(corner, band):
    """vco_bias with six stages held steered (the ring has no operating point), Vdiff AC into FST and SLW."""
    vdd = corner.vdd
    lines = [f"* V2I bandwidth in band {band}", corner.includes()]
    lines += [f"Vdd vdd 0 {vdd}", f"Vfst fst_in 0 dc {vdd / 2} ac 0.5", "Rfst fst_in fst 1k",
              f"Vslw slw_in 0 dc {vdd / 2} ac 0.5 180", "Rslw slw_in slw 1k", "Vpd pd 0 0",
              f"Vhigh high_in 0 {vdd}", "Rhigh high_in high 1k", f"Vlow low_in 0 {vdd - 0.25}", "Rlow low_in low 1k"]
    lines += bits("band", band, 3, vdd)
    lines += ["xbias vdd 0 pd iref_cp iref_vco bias", "Rcp_load vdd iref_cp 20k",
              "xvco_bias vdd 0 pd fst slw band0 band1 band2 iref_vco pbias pband0 pband1 pband2 tail vco_bias"]
    lines += [f"xstage{k} vdd 0 high low p{k} n{k} pbias tail pband0 pband1 pband2 vco_cell" for k in range(1, 7)]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "fst", "slw", "pbias", "tail", "pband0",
                                                         "pband1", "pband2", "high", "low")]
    lines += [".ac dec 40 1e6 1e11", ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata v2i.txt v(tail) v(pbias)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def v2i_pole(corner, band):
    """-3 dB frequency (Hz) of Vdiff to the tail bias and to the load gate; the lower of the two."""
    corner.simulate("v2i", v2i_deck(corner, band), ["v2i.txt"])
    rows = [line.split() for line in (corner.folder / "v2i.txt").read_text().splitlines()]
    header, rows = rows[0], np.array([[float(word) for word in row] for row in rows[1:] if row])
    if len(rows) < 10 or len(header) != rows.shape[1]:
        raise SimulationFailed(f"v2i: unreadable AC output; see {corner.folder / 'v2i.log'}")
    # wrdata writes each complex vector as its real and imaginary columns
    try:
        poles = [minus_3db(rows[:, 0], np.hypot(rows[:, column], rows[:, column + 1])) for column in (1, 3)]
    except ValueError as error:
        raise SimulationFailed(f"v2i: {error}") from None
    return min(poles), poles


def minus_3db(frequency, magnitude):
    """First frequency (Hz) at which magnitude falls 3 dB below its first point, log-interpolated."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or len(frequency) < 2 or not magnitude[0] > 0:
        raise ValueError("a response needs two or more points and a positive low-frequency gain")
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if not len(below):
        raise ValueError("the response never falls 3 dB below its low-frequency gain")
    k = below[0]
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1])))


# mismatch seeds of the pump and of the oscillator

# The pump bench draws each seed over bias, pfd, cp and lpf in this order, and the duty bench over the
# oscillator's cells with one copy of vco_cell a stage and of c2c a converter, so each seed here is built
# from the same cells in the same order to get the same threshold shifts.
PUMP_ORDER = ("bias", "pfd", "cp", "lpf")
OSCILLATOR_ORDER = ("bias", "vco_bias", "vco_cell", "c2c", "outbuf", "div2")
STAGES = 6
STAGE_CELLS = tuple(f"vco_cell_{stage}" for stage in range(1, STAGES + 1))
TAIL_PROBES = tuple(f"@n.xstage{stage}.ntail[ids]" for stage in range(1, STAGES + 1))
CP_NETS = {"vdd": "vdd", "vss": "0", "pd": "pd", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "preset": "preset",
           "iref": "iref_cp", "fst": "fst", "slw": "slw", **{f"icp{bit}": f"icp{bit}" for bit in range(6)}}
RING_SETTLE = 0.6e-9
RING_CYCLES = 4
RING_POINTS = 25


def subcircuit_text(text, name):
    """One subcircuit of a netlist, from its .subckt line to its .ends."""
    found = re.search(rf"(?msi)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return found[0]


def ports(text, name):
    found = re.search(rf"(?mi)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return found[1].split()


def instance(label, name, text, nets):
    """The X line of subcircuit name with each port on nets[port]; taps that the bench leaves alone are tied low."""
    wired = []
    for port in ports(text, name):
        if port in nets:
            wired.append(nets[port])
        elif port.startswith("tap"):
            wired.append("0")
        else:
            raise ValueError(f"{name} has a port {port} that the bench does not know")
    return f"{label} {' '.join(wired)} {name}"


def renamed(text, names, suffix):
    """The netlist with each subcircuit of names, and every instance of it, renamed with suffix."""
    for name in names:
        text = re.sub(rf"(?mi)^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{name}{suffix}", text)
        text = re.sub(rf"(?mi)^(\.ends\s+){re.escape(name)}\b", rf"\g<1>{name}{suffix}", text)
    return text


def pump_copies(corner, netlist, text, labels, nodesets=(), params=(), drive=None):
    """The netlist of pump_seeds_deck up to its control block; drive fixes the sweep (0 holds UP high, 1 DN)."""
    vdd = corner.vdd
    lines = [f"* pump current at code {CODE} at its operating point, {len(labels)} copies", f'.include "{corner.header}"',
             f'.include "{netlist}"', *params]
    lines += [".option rshunt=1e12", f"Vdd vdd 0 {vdd}", "Vpd pd_drive 0 0", "Rpd pd_drive pd 2k", "Vpreset preset_drive 0 0",
              "Rpreset preset_drive preset 2k", f"Vsweep sweep 0 {0 if drive is None else drive}",
              f"Bup_drive up_drive 0 v={vdd}*(1-v(sweep))", f"Bdn_drive dn_drive 0 v={vdd}*v(sweep)"]
    lines += bits("icp", CODE, 6, vdd)
    for signal in ("up", "dn"):
        lines += [inverter(f"{signal}b", f"{signal}_drive", f"{signal}b", 4), inverter(signal, f"{signal}b", signal, 4)]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("up", "upb", "dn", "dnb")]
    for label in labels:
        nets = {**CP_NETS, "iref": f"iref_cp_{label}", "fst": f"fst_{label}", "slw": f"slw_{label}"}
        lines += [
            f"xbias_{label} vdd 0 pd iref_cp_{label} iref_vco_{label} bias_{label}",
            f"Nvco_ref_{label} iref_vco_{label} iref_vco_{label} vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 "
            "psej=2.84e-07 pdej=2.84e-07",
            instance(f"xcp_{label}", "cp", text, nets).replace(" cp", f" cp_{label}"),
            f"Vhold_{label} fst_{label} slw_{label} 0",
            f"xlpf_{label} vdd 0 fst_{label} slw_{label} lpf",
        ]
        lines += [f"Cw_{net}_{label} {net}_{label} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "fst", "slw")]
        if not nodesets:
            lines.append(f".nodeset v(fst_{label})={vdd / 2} v(slw_{label})={vdd / 2}")
    return lines + list(nodesets)


def pump_seeds_deck(corner, netlist, text, labels, nodesets=(), print_all=False):
    """One copy of bias, cp and lpf for each label (subcircuits bias_LABEL and cp_LABEL in netlist), all at their
    operating point with UP held high, then DN, Vdiff of each held at 0 by a floating source.

    One DC sweep moves the shared drive from UP to DN, so that the second point starts Newton from the first.
    """
    lines = pump_copies(corner, netlist, text, labels, nodesets)
    currents = " ".join(f"i(vhold_{label})" for label in labels)
    lines += [".control"] + (["op", "print all"] if print_all else [])
    # UP hands over to DN in tenths, so that Newton follows the pump from one side to the other: a seed at ff
    # found no DN point in one step from the nominal UP point
    lines += ["dc vsweep 0 1 0.1", "set wr_singlescale", "set wr_vecnames", f"wrdata pump.txt {currents}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_point_deck(corner, netlist, text, label, drive, nodesets=(), params=()):
    """One copy of pump_seeds_deck's circuit at one operating point, UP (drive 0) or DN (drive 1) held high, with
    every node printed."""
    lines = pump_copies(corner, netlist, text, [label], nodesets, params, drive)
    # At the default reltol of 1e-3 Newton stops on the pump's high-impedance nodes up to 5e-4 short in current,
    # by an amount that depends on where it started. At 1e-5 every start gives the same current to 1e-9.
    lines.append(".option reltol=1e-5")
    return "\n".join(lines + [".control", "op", "print all", ".endc", ".end"]) + "\n"


PRINTED = re.compile(r"(?m)^(\S+) = (\S+)$")


def pump_point(corner, name, netlist, text, label, drive, nodesets=(), params=()):
    """Current (A) of label's holding source, from FST to SLW, and the printed node voltages (V) at one operating
    point of pump_point_deck. A missing or garbled current fails."""
    log = simulate_past_gmin_warning(corner, name, pump_point_deck(corner, netlist, text, label, drive, nodesets,
                                                                   params))
    printed = dict(PRINTED.findall(log))
    try:
        current = float(printed[f"vhold_{label}#branch"])
        common = float(printed[f"fst_{label}"])
    except (KeyError, ValueError):
        raise SimulationFailed(f"{name}: no current or FST at the operating point; see "
                               f"{corner.folder / (name + '.log')}") from None
    voltages = {}
    for node, value in printed.items():
        if "#" in node or "(" in node:
            continue
        try:
            voltages[node] = float(value)
        except ValueError:
            raise SimulationFailed(f"{name}: {node} = {value} at the operating point") from None
    if not np.isfinite(current) or not 0 < common < corner.vdd:
        raise SimulationFailed(f"{name}: current {current} A and FST {common} V at the operating point")
    return current, common, voltages


def pump_seed_currents(corner, name, netlist, text, labels, nodesets=(), print_all=False):
    """Pump current per code step (A) of each label's copy at its operating point, the mean of UP and DN at code 32,
    and the run's log."""
    path = corner.folder / f"{name}.txt"
    path.unlink(missing_ok=True)
    deck = pump_seeds_deck(corner, netlist, text, labels, nodesets, print_all).replace("pump.txt", path.name)
    log = simulate_past_gmin_warning(corner, name, deck)
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()] if path.exists() else []
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        table = np.zeros((0, 0))
    if (table.ndim != 2 or table.shape[1] != len(labels) + 1 or len(table) < 2 or table[0, 0] != 0
            or table[-1, 0] != 1):
        raise SimulationFailed(f"{name}: the pump currents were not measured; see {corner.folder / (name + '.log')}")
    units = {}
    for column, label in enumerate(labels, start=1):
        # UP drives current into FST, through the holding source and out of SLW
        up, dn = table[0, column], -table[-1, column]
        units[label] = per_code(up, dn, f"{name} ({label})")
    return units, log


def ramps(values, rise=0.5):
    """pwl() of the sweep variable that holds values[k] around k and ramps to the next over the last rise of each step."""
    if len(values) == 1:
        return f"{values[0]:.6g}"
    pairs = []
    for k, value in enumerate(values):
        if k:
            pairs.append((k - rise, values[k - 1]))
        pairs.append((k, value))
    return "pwl(v(sweep), " + ", ".join(f"{point:g}, {value:.6g}" for point, value in pairs) + ")"


def tail_deck(corner, netlist, schedule, step=0.5, nodesets=(), print_point=None):
    """bias and vco_bias with the six stages held steered, the stages' summed tail current at each (band, Vdiff)
    of schedule, common mode vdd/2. One DC sweep walks through the schedule with the band bits and Vdiff ramped
    between points, so that every point starts Newton from its neighbour. With print_point, the operating point at
    that point of the schedule is printed first, for the nodesets of later runs."""
    vdd = corner.vdd
    lines = [f"* ring tail currents at {len(schedule)} points of band and Vdiff", f'.include "{corner.header}"',
             f'.include "{netlist}"', ".option rshunt=1e12", f"Vdd vdd 0 {vdd}", "Vsweep sweep 0 0",
             f"Bvd vd 0 v={ramps([volts for _, volts in schedule])}", f"Vcm cm 0 {vdd / 2}",
             "Efst fst cm vd 0 0.5", "Eslw slw cm vd 0 -0.5", "Vpd pd 0 0", f"Vhigh high 0 {vdd}", f"Vlow low 0 {vdd - 0.25}"]
    for bit in range(3):
        levels = [vdd if (band >> bit) & 1 else 0.0 for band, _ in schedule]
        lines += [f"Bband{bit} band{bit}_drive 0 v={ramps(levels)}", f"Rband{bit} band{bit}_drive band{bit} 2k"]
    lines += ["xbias vdd 0 pd iref_cp iref_vco bias", "Rcp_load vdd iref_cp 20k",
              "xvco_bias vdd 0 pd fst slw band0 band1 band2 iref_vco pbias pband0 pband1 pband2 tail vco_bias"]
    lines += [f"xstage{k} vdd 0 high low p{k} n{k} pbias tail pband0 pband1 pband2 {cell}"
              for k, cell in enumerate(STAGE_CELLS, start=1)]
    lines += list(nodesets)
    lines += [".control"]
    if print_point is not None:
        lines += [f"alter vsweep dc={print_point}", "op", "print all", "alter vsweep dc=0"]
    if len(schedule) == 1:
        return "\n".join(lines + [".endc", ".end"]) + "\n"
    lines += [f"save {' '.join(TAIL_PROBES)} pbias", f"dc vsweep 0 {len(schedule) - 1} {step}",
              "let tail_sum = " + " + ".join(TAIL_PROBES), "set wr_singlescale", "set wr_vecnames",
              "wrdata tails.txt tail_sum v(pbias)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point_log(corner, netlist, name, band, vdiff, nodesets=()):
    """The log of the operating point of tail_deck's circuit at one band and Vdiff, with every node printed."""
    return simulate_past_gmin_warning(corner, name, tail_deck(corner, netlist, [(band, vdiff)], nodesets=nodesets,
                                                              print_point=0))


def tail_currents(corner, netlist, name, schedule, step=0.5, nodesets=(), print_point=None):
    """Summed stage tail current (A) and pbias (V) at each (band, Vdiff) of schedule, and the run's log."""
    (corner.folder / f"{name}.txt").unlink(missing_ok=True)
    deck = tail_deck(corner, netlist, schedule, step, nodesets, print_point).replace("tails.txt", f"{name}.txt")
    log = simulate_past_gmin_warning(corner, name, deck)
    path = corner.folder / f"{name}.txt"
    if not path.exists():
        raise SimulationFailed(f"{name}: ngspice wrote no {name}.txt; see {corner.folder / (name + '.log')}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise SimulationFailed(f"{name}: unreadable DC output") from None
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < len(schedule):
        raise SimulationFailed(f"{name}: the DC sweep did not reach every point; see {corner.folder / (name + '.log')}")
    tails, gates = [], []
    for k in range(len(schedule)):
        row = np.flatnonzero(np.abs(table[:, 0] - k) < 1e-6)
        if len(row) != 1 or not table[row[0], 1] > 0 or not 0 < table[row[0], 2] < corner.vdd:
            raise SimulationFailed(f"{name}: no tail current or pbias at point {k} of the sweep")
        tails.append(float(table[row[0], 1]))
        gates.append(float(table[row[0], 2]))
    return tails, gates, log


def ring_deck(corner, netlist, name, band, vdiff, step, stop):
    """The ring of a seed's netlist (its own copies of vco_cell and c2c) at one band and Vdiff, loaded as in the
    band curves, from the seed's own bias operating point."""
    vdd = corner.vdd
    lines = [f"* ring speed at band {band}, Vdiff {vdiff * 1e3:+.1f} mV", f'.include "{corner.header}"', f'.include "{netlist}"',
             f"Vdd vdd 0 {vdd}", f"Vfst fst 0 {vdd / 2 + vdiff / 2:.5f}", f"Vslw slw 0 {vdd / 2 - vdiff / 2:.5f}", "Vpd pd 0 0",
             "Vrst rst 0 0"]
    lines += bits("band", band, 3, vdd)
    lines += [
        "xbias vdd 0 pd iref_cp iref_vco bias",
        "Rcp_load vdd iref_cp 20k",
        "xvco vdd 0 pd fst slw band0 band1 band2 iref_vco vco_p vco_n vco",
        "xc2c_div vdd 0 vco_p vco_n clk_div c2c_div",
        "xc2c_out vdd 0 vco_p vco_n clk_vco c2c_out",
        "xdiv2 vdd 0 clk_div rst div_q div_qb div2",
        inverter("load", "clk_vco", "load", 4),
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "vco_p", "vco_n", "clk_div", "clk_vco",
                                                         "div_q", "div_qb", "load")]
    lines += [
        f".ic v(vco_p)={vdd} v(vco_n)={vdd - 0.25}",
        bias_preset(corner, netlist=netlist, cells=STAGE_CELLS, band=band, vdiff=vdiff),
        f".tran {step:.3e} {stop:.4e} 0 {step:.3e} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.txt v(vco_p) v(vco_n)", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_speed(corner, netlist, name, band, vdiff, expected):
    """Frequency (Hz) of the ring over its last RING_CYCLES cycles after RING_SETTLE, in a run sized for expected."""
    # windows sized for a ring a tenth slower than expected
    stop = RING_SETTLE + (RING_CYCLES + 1.5) / (0.9 * expected)
    step = min(1 / (RING_POINTS * expected), LONGEST_STEP)
    for _ in range(3):
        try:
            corner.simulate(name, ring_deck(corner, netlist, name, band, vdiff, step, stop), [f"{name}.txt"])
            break
        except SimulationFailed as failure:
            # as in the band curves, ff can stop on a time step too small at the longest step
            if "imestep too small" not in str(failure):
                raise
            step /= 2
    else:
        raise SimulationFailed(f"{name}: time step too small down to {step * 2e12:.2f} ps")
    waves = measure.read_waveforms(corner.folder / f"{name}.txt")
    edges = measure.crossings(waves["time"], waves["v(vco_p)"] - waves["v(vco_n)"], 0.0, "rise")
    edges = edges[edges >= RING_SETTLE]
    if len(edges) < RING_CYCLES + 1:
        raise SimulationFailed(f"{name}: {max(len(edges) - 1, 0)} ring cycles after {RING_SETTLE * 1e9:.1f} ns, "
                               f"{RING_CYCLES} were needed")
    periods = np.diff(edges[-RING_CYCLES - 1:])
    return float(len(periods) / np.sum(periods)), float(periods[-1] / periods[0] - 1)
