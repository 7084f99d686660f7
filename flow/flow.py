"""pll_ctrl through the stock ORFS asap7 flow, then its slack, violations and area."""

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

# Waived rules of the platform's KLayout deck, each with its reason. These are the rules in which
# the deck marked this block although the router ended clean; a marker in any other rule counts
# as a violation. See the note on the flow's DRC markers.
WAIVED_RULES = {
    # the kit's own cells, their abutment and the vias onto their pins
    "GATE.ACTIVE.S.4": "inside the kit's cells",
    "GATE.S.1": "inside the kit's cells and at their abutment",
    "LIG.LISD.S.7": "inside the kit's cells",
    "LIG.SDT.S.8": "inside the kit's cells",
    "M1.S.2": "inside the kit's cells and at their abutment",
    "M1.S.6": "inside the kit's cells",
    "V0.S.1": "vias onto the kit's cell pins",
    "V1.S.4": "vias onto the kit's cell pins",
    # spacing rules that the technology LEF does not give the router
    "M4.S.3": "not in the technology LEF",
    "M4.S.5": "not in the technology LEF",
    # the platform's supply grid
    "V2.M3.AUX.2": "via arrays of the stock supply grid",
    "V4.M5.AUX.2": "via arrays of the stock supply grid",
    "V5.M6.AUX.2": "via arrays of the stock supply grid",
}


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


def drc_markers(text):
    """Markers of a KLayout report database, as (outside the waived rules, waived, by rule)."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable KLayout DRC report: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None:
        raise FlowError("the KLayout DRC report has no categories or items")
    rules = {rule_name(category.findtext("name", "")) for category in categories}
    missing = set(WAIVED_RULES) - rules
    if missing:
        raise FlowError(f"the deck did not run the rules {', '.join(sorted(missing))}")
    by_rule = {}
    for item in items:
        category = item.findtext("category")
        if category is None:
            raise FlowError("a DRC marker has no category")
        rule = rule_name(category)
        by_rule[rule] = by_rule.get(rule, 0) + 1
    beyond = sum(count for rule, count in by_rule.items() if rule not in WAIVED_RULES)
    waived = sum(count for rule, count in by_rule.items() if rule in WAIVED_RULES)
    return beyond, waived, by_rule


# running

def run(command, log, env=None):
    with open(log, "w") as out:
        finished = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if finished.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... failed ({finished.returncode}); {log}:\n" + "\n".join(tail))


def make_environment():
    """Our environment without the settings of a make that called us, which would reach the flow."""
    return {name: value for name, value in os.environ.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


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
    run(make_command(flow_home, work, args.cores, "drc"), work / "drc.log", make_environment())

    # slack at each corner, one session each
    libraries = library_lists(flow_home, work, args.cores)
    results = work / RESULTS
    figures = {}
    for corner, files in libraries.items():
        env = dict(os.environ, FLOW_LIBS=" ".join(files), FLOW_ODB=str(results / "6_final.odb"),
                   FLOW_SDC=str(SDC), FLOW_SPEF=str(results / "6_final.spef"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SLACK_TCL)], log, env)
        text = read(log, "STA report")
        figures[corner] = worst_slacks(text)
        if corner == "slow":
            area, cells = design_size(text)
    (setup, setup_corner), (hold, hold_corner) = worst_over_corners(figures)

    routed = router_violations(read(work / LOGS / "5_2_route.log", "detailed route log"))
    drc, waived, by_rule = drc_markers(read(work / REPORTS / "6_drc.lyrdb", "KLayout DRC report"))

    for corner, (corner_setup, corner_hold) in figures.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"# worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"router_violations = {routed}")
    print(f"drc_violations = {drc}")
    print(f"drc_waived_markers = {waived}")
    print(f"# DRC markers by rule: {', '.join(f'{rule} {count}' for rule, count in sorted(by_rule.items())) or 'none'}")
    print(f"violations = {routed + drc}")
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
