"""pll_ctrl through the stock ORFS asap7 flow, then its slack at three reference duties, violations and area."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK_TCL = ROOT / "flow" / "slack.tcl"
RESULTS = "results/asap7/pll_ctrl/base"
REPORTS = "reports/asap7/pll_ctrl/base"
LOGS = "logs/asap7/pll_ctrl/base"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

# The deck reports a marker in the cell where it arises. A marker in the layout of one of these
# kit cells is listed with its reason and not counted; every other marker is a violation, also
# one in the top cell above a kit cell, because a route, a grid or a neighbour takes part in it.
KIT_CELLS = {
    "AO211x2_ASAP7_75t_R": "GATE.ACTIVE.S.4, gate to active spacing in the cell's own layout",
    "DFFASRHQNx1_ASAP7_75t_R": "LIG.SDT.S.8, V0.S.1 and V1.S.4 between the cell's own shapes",
    "TIEHIx1_ASAP7_75t_R": "LIG.LISD.S.7 and V0.S.1 between the cell's own shapes",
    "TIELOx1_ASAP7_75t_R": "LIG.LISD.S.7 and V0.S.1 between the cell's own shapes",
}

# rules from each part of the deck, which a report of a deck that ran to its end lists
DECK_RULES = ("GATE.S.1", "LIG.LISD.S.7", "V0.S.1", "M1.S.2", "M1.S.6", "V1.S.4", "V2.M3.AUX.2",
              "M4.S.3", "M4.S.5", "V4.M5.AUX.2", "V5.M6.AUX.2")

# reference duties, as the high time over the period
DUTIES = {"50/50": 0.50, "45/55": 0.45, "55/45": 0.55}

# KLayout's names of a cell variant against DEF orientations
VARIANTS = {"r0": "N", "m0": "FS", "r180": "S", "m90": "FN"}


class FlowError(Exception):
    pass


# report readers

def worst_slacks(text):
    """Worst setup and hold slack in ns from the output of slack.tcl."""
    units = re.findall(r"^\s*time\s+1(fs|ps|ns)\s*$", text, re.M)
    if len(units) != 1:
        raise FlowError("no single time unit in the STA report")
    scale = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}[units[0]]
    slacks = {}
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check}\s+(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"no single 'worst slack {check}' line in the STA report")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable worst slack {check}: {found[0]!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"worst slack {check} is {found[0]}: no constrained path")
        slacks[check] = value * scale
    return slacks["max"], slacks["min"]


def design_size(text):
    """Core area in um2 and the count of cells other than fill and taps."""
    area = re.findall(r"^core area (\S+) um2$", text, re.M)
    cells = re.findall(r"^logic cells (\d+)$", text, re.M)
    if len(area) != 1 or len(cells) != 1:
        raise FlowError("no core area or cell count in the STA report")
    try:
        area_um2 = float(area[0])
    except ValueError:
        raise FlowError(f"unreadable core area: {area[0]!r}") from None
    if not math.isfinite(area_um2) or area_um2 <= 0:
        raise FlowError(f"core area is {area[0]}")
    return area_um2, int(cells[0])


def worst_over_corners(figures):
    """Worst setup and hold slack over the corners, and the corner of each."""
    if not figures:
        raise FlowError("no corner was timed")
    setup = min(figures, key=lambda corner: figures[corner][0])
    hold = min(figures, key=lambda corner: figures[corner][1])
    return (figures[setup][0], setup), (figures[hold][1], hold)


def router_violations(text):
    """Violations left by the detailed router: its last count, after routing completed."""
    if "Complete detail routing" not in text:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"Number of violations = (\S+?)\.?$", text, re.M)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    if not counts[-1].isdigit():
        raise FlowError(f"unreadable violation count: {counts[-1]!r}")
    return int(counts[-1])


def rule_name(category):
    """The deck leaves one rule name blank (M1.S.2) and runs some names into their text."""
    name = (category.strip().strip("'").strip() or "M1.S.2").split(" :")[0]
    half = len(name) // 2
    return name[:half] if name == name[:half] * 2 else name


def marker_box(value):
    """Bounding box (x0, y0, x1, y1) in um of a marker's polygon, box, edge or edge pair."""
    kind, _, points = value.partition(":")
    if kind.strip() not in ("polygon", "box", "edge", "edge-pair"):
        raise FlowError(f"unknown DRC marker shape: {value!r}")
    numbers = re.findall(r"[^(),;/\s]+", points)
    try:
        numbers = [float(number) for number in numbers]
    except ValueError:
        raise FlowError(f"unreadable DRC marker: {value!r}") from None
    if len(numbers) < 4 or len(numbers) % 2 or not all(map(math.isfinite, numbers)):
        raise FlowError(f"unreadable DRC marker: {value!r}")
    xs, ys = numbers[0::2], numbers[1::2]
    return min(xs), min(ys), max(xs), max(ys)


def drc_markers(text):
    """Markers of a KLayout report database, as (rule, cell, bounding box)."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable KLayout DRC report: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None:
        raise FlowError("the KLayout DRC report has no categories or items")
    rules = {rule_name(category.findtext("name", "")) for category in categories}
    missing = set(DECK_RULES) - rules
    if missing:
        raise FlowError(f"the deck did not run the rules {', '.join(sorted(missing))}")
    markers = []
    for item in items:
        category, cell, value = item.findtext("category"), item.findtext("cell"), item.findtext("values/value")
        if not category or not cell or not value:
            raise FlowError("a DRC marker has no category, cell or shape")
        markers.append((rule_name(category), cell.strip(), marker_box(value)))
    return markers


def cell_sizes(text):
    """Width and height in um of each macro of a LEF library."""
    sizes = {}
    for name, body in re.findall(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.M | re.S):
        size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body, re.M)
        if size:
            sizes[name] = (float(size.group(1)), float(size.group(2)))
    if not sizes:
        raise FlowError("no cell sizes in the LEF library")
    return sizes


def placements(text, sizes):
    """Placed kit cells of a DEF as (instance, cell, orientation, box in um)."""
    units = re.findall(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    section = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if len(units) != 1 or section is None:
        raise FlowError("no units or components in the DEF")
    scale = int(units[0])
    placed = []
    for entry in section.group(2).split(";"):
        found = re.search(r"-\s+(\S+)\s+(\S+)\s.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", entry, re.S)
        if not found:
            if entry.strip():
                raise FlowError(f"unreadable DEF component: {entry.strip()[:60]!r}")
            continue
        instance, cell, x, y, orientation = found.groups()
        if cell not in sizes:
            continue
        width, height = sizes[cell]
        if orientation in ("E", "W", "FE", "FW"):
            width, height = height, width
        x, y = int(x) / scale, int(y) / scale
        placed.append((instance, cell, orientation, (x, y, x + width, y + height)))
    if int(section.group(1)) and not placed:
        raise FlowError("no placed kit cell in the DEF")
    return placed


def within(inner, outer, tolerance=1e-6):
    """Whether box inner lies in box outer; a shared edge counts as inside."""
    return (inner[0] >= outer[0] - tolerance and inner[1] >= outer[1] - tolerance
            and inner[2] <= outer[2] + tolerance and inner[3] <= outer[3] + tolerance)


def placed_cell_under(box, placed):
    """The one placed kit cell whose outline holds box, or None."""
    holders = [place for place in placed if within(box, place[3])]
    return holders[0] if len(holders) == 1 else None


def sort_markers(markers, top, placed, sizes):
    """Markers counted as violations, and those inside kit cells by cell with their count in
    every placement of the cell (a marker in a cell variant counts in that orientation)."""
    counted, inside = [], {}
    for rule, cell, box in markers:
        master, _, variant = cell.partition(":")
        if cell != top and master in KIT_CELLS and within(box, (0.0, 0.0) + sizes[master]):
            if variant and variant not in VARIANTS:
                raise FlowError(f"unknown cell variant {cell}")
            copies = sum(1 for place in placed if place[1] == master
                         and (not variant or place[2] == VARIANTS[variant]))
            markers_here, placed_here = inside.get(master, (0, 0))
            inside[master] = (markers_here + 1, placed_here + copies)
        else:
            under = placed_cell_under(box, placed) if cell == top else None
            counted.append((rule, cell if under is None else f"{top} over {under[1]}", box))
    return counted, inside


# running

def run(command, log, env=None):
    with open(log, "w") as out:
        finished = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if finished.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... failed ({finished.returncode}); {log}:\n" + "\n".join(tail))


LATCH_UP_LAYERS = (("nwell", 1), ("gate", 7), ("active", 11), ("nselect", 12), ("pselect", 13))
LATCH_UP_RULE = '.output("ACTIVE.LUP.1"'


def latch_up_flat(deck):
    """The platform's KLayout deck with its two ACTIVE.LUP.1 lines on flat copies of their layers, the rest as it is.

    In deep mode the 30 um sizing leaves overlapping polygons in every cell, and checking them against each other
    took most of the deck's time. Flat, the markers are the same and land in the top cell.
    """
    lines = deck.split("\n")
    found = [number for number, line in enumerate(lines) if LATCH_UP_RULE in line]
    if len(found) != 2 or found[1] != found[0] + 1:
        raise FlowError(f"the KLayout deck has {len(found)} ACTIVE.LUP.1 lines, not the two adjacent ones expected")
    checks = []
    for number in found:
        line = lines[number]
        if not line.startswith("(active.interacting(gate)"):
            raise FlowError(f"unexpected ACTIVE.LUP.1 line in the KLayout deck: {line[:80]}")
        checks.append(re.sub(r"\b(nwell|gate|active|nselect|pselect)\b(?=[ .)]|$)", r"lup_\1", line.split('.output(', 1)[0])
                      + ".output(" + line.split(".output(", 1)[1])
    block = ["flat"] + [f"lup_{name} = input({layer}, 0)" for name, layer in LATCH_UP_LAYERS] + ["deep"] + checks
    return "\n".join(lines[:found[0]] + block + lines[found[1] + 1:])


def make_environment():
    """Our environment without the settings of a make that called us, which would reach the flow."""
    return {name: value for name, value in os.environ.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "FLOW_REF_DUTY")}


def make_command(flow_home, work, cores, *targets):
    return ["make", "--no-print-directory", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]


def library_lists(flow_home, work, cores):
    printed = subprocess.run(make_command(flow_home, work, cores, *(f"print-{name}" for name in CORNERS.values())),
                             capture_output=True, text=True, cwd=ROOT, env=make_environment())
    lists = dict(re.findall(r"^(\w+): (.*)$", printed.stdout, re.M))
    if printed.returncode != 0 or any(not lists.get(name, "").split() for name in CORNERS.values()):
        raise FlowError("the flow gave no slow or fast Liberty list")
    return {corner: lists[name].split() for corner, name in CORNERS.items()}


def flow_file(flow_home, work, cores, name, what):
    """The one path that the flow's make variable name holds."""
    printed = subprocess.run(make_command(flow_home, work, cores, f"print-{name}"),
                             capture_output=True, text=True, cwd=ROOT, env=make_environment())
    found = re.findall(rf"^{name}: (\S+)\s*$", printed.stdout, re.M)
    if printed.returncode != 0 or len(found) != 1:
        raise FlowError(f"the flow gave no {what}")
    return found[0]


def library_file(flow_home, work, cores):
    return flow_file(flow_home, work, cores, "SC_LEF", "LEF library of the kit cells")


def drc_deck(flow_home, work, cores):
    """Our run-time copy of the platform's deck, with the latch-up check flat; its path."""
    platform = Path(flow_file(flow_home, work, cores, "KLAYOUT_DRC_FILE", "KLayout DRC deck"))
    path = work / "drc_latch_up_flat.lydrc"
    path.write_text(latch_up_flat(read(platform, "KLayout DRC deck")))
    return path


def read(path, what):
    if not path.is_file():
        raise FlowError(f"no {what}: {path}")
    return path.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default_work, help="ORFS WORK_HOME, emptied first")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()
    start = time.monotonic()

    # The Liberty corners below are the flow's own, but the header signoff gives must be readable.
    header = os.environ.get("SIGNOFF_HEADER")
    if header is not None:
        print(f"# corner {os.environ.get('SIGNOFF_CORNER')}, signoff header of {len(read(Path(header), 'signoff header').splitlines())} lines read")

    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    # A stale result must never be read, so the work folder starts empty.
    work = args.work.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # flow to a routed layout, then the platform's DRC deck on its GDS
    run(make_command(flow_home, work, args.cores, "finish"), work / "flow.log", make_environment())
    deck = drc_deck(flow_home, work, args.cores)
    run(make_command(flow_home, work, args.cores, f"KLAYOUT_DRC_FILE={deck}", "drc"), work / "drc.log", make_environment())

    # slack at each corner and reference duty, one session each
    libraries = library_lists(flow_home, work, args.cores)
    results = work / RESULTS
    figures = {}
    for duty_name, duty in DUTIES.items():
        for corner, files in libraries.items():
            env = dict(os.environ, FLOW_LIBS=" ".join(files), FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SDC=str(SDC), FLOW_SPEF=str(results / "6_final.spef"), FLOW_REF_DUTY=str(duty))
            log = work / f"sta_{corner}_{duty_name.replace('/', '_')}.log"
            run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SLACK_TCL)], log, env)
            text = read(log, "STA report")
            figures[corner, duty_name] = worst_slacks(text)
            if (corner, duty) == ("slow", 0.50):
                area, cells = design_size(text)
    (setup, setup_case), (hold, hold_case) = worst_over_corners(figures)

    # router count, then the deck's markers outside the kit cells
    routed = router_violations(read(work / LOGS / "5_2_route.log", "detailed route log"))
    markers = drc_markers(read(work / REPORTS / "6_drc.lyrdb", "KLayout DRC report"))
    sizes = cell_sizes(read(Path(library_file(flow_home, work, args.cores)), "LEF library of the kit cells"))
    placed = placements(read(results / "6_final.def", "routed DEF"), sizes)
    counted, inside = sort_markers(markers, "pll_ctrl", placed, sizes)

    for (corner, duty_name), (case_setup, case_hold) in figures.items():
        if duty_name == "50/50":
            print(f"setup_slack_{corner}_ns = {case_setup:.4f}")
            print(f"hold_slack_{corner}_ns = {case_hold:.4f}")
    for duty_name in DUTIES:
        (duty_setup, setup_at), (duty_hold, hold_at) = worst_over_corners(
            {corner: figures[corner, name] for corner, name in figures if name == duty_name})
        key = duty_name.split("/")[0]
        print(f"# reference duty {duty_name}: setup {duty_setup:.4f} ns ({setup_at}), hold {duty_hold:.4f} ns ({hold_at})")
        print(f"setup_slack_duty{key}_ns = {duty_setup:.4f}")
        print(f"hold_slack_duty{key}_ns = {duty_hold:.4f}")
    print(f"# worst setup at {' '.join(setup_case)}, worst hold at {' '.join(hold_case)}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"router_violations = {routed}")
    print(f"drc_violations = {len(counted)}")
    by_rule = {}
    for rule, cell, _ in counted:
        by_rule[rule, cell] = by_rule.get((rule, cell), 0) + 1
    print(f"# DRC markers counted: {', '.join(f'{rule} {count} in {cell}' for (rule, cell), count in sorted(by_rule.items())) or 'none'}")
    print(f"kit_cell_markers = {sum(flat for _, flat in inside.values())}")
    print(f"# DRC markers inside kit cells (in the cell, over its placements): "
          f"{', '.join(f'{cell} {own}, {flat}' for cell, (own, flat) in sorted(inside.items())) or 'none'}")
    print(f"violations = {routed + len(counted)}")
    print(f"core_area_um2 = {area:.2f}")
    print(f"cells = {cells}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
