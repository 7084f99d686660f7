#!/usr/bin/env python3
"""Datasheet: doc/datasheet.in.md filled with the figures of one sign-off run, written to doc/datasheet.md."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_output as output  # noqa: E402
import wireload  # noqa: E402

ROOT = output.ROOT
TEMPLATE = ROOT / "doc" / "datasheet.in.md"
DATASHEET = ROOT / "doc" / "datasheet.md"
PENDING = ROOT / "signoff" / "pending"
RUN = Path("build/signoff/pll")
CORNERS = wireload.CORNERS
SHORT = {"tt_0p70v_25c": "tt", "ss_0p665v_125c": "ss", "ff_0p735v_m40c": "ff"}
SOURCE = re.compile(r"\(([^()]+)\)\s*$")
PENDING_ROW = re.compile(r"^pll:spec:(\w+)\s")
PLACES = ("{{run}}", "{{rows}}", "{{verdict}}", "{{cpu}}")
# figures of one run with no analog corner, given their own column
ONE_RUN_SOURCES = {"logic", "layout"}
# rows whose figure is computed from simulated sensitivities and device noise
ESTIMATES = {"jitter", "jitter_stretch"}
COUNTS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")


def row_sources(path=wireload.LIMITS):
    """{row: source} from the closing parenthesis of each row's 'about' (schematic, model, logic, layout, ...)."""
    with open(path, "rb") as stream:
        entries = tomllib.load(stream)["spec"]
    sources = {}
    for entry in entries:
        match = SOURCE.search(entry.get("about", ""))
        if not match:
            raise output.OutputError(f"row {entry['name']}: its 'about' names no source in parentheses")
        sources[entry["name"]] = match[1]
    return sources


def pending_rows(path=PENDING):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise output.OutputError(f"{path}: {error.strerror}") from None
    return {match[1] for match in map(PENDING_ROW.match, lines) if match}


def worst_values(values):
    """{(row, corner): value} with the value nearest its limit where a row printed more than one."""
    found = {}
    for row, corner, changes, value in values:
        if changes:
            raise output.OutputError(f"row {row} at {corner} carries {changes}: a datasheet takes plain corners")
        found.setdefault((row, corner), []).append(value)
    return found


def judge(row, printed):
    """(figures by corner, worst margin, status) of one row; printed is {(row, corner): [values]}."""
    figures, margins, missing = {}, [], []
    for corner in row.corners:
        values = printed.get((row.name, corner))
        if not values:
            missing.append(corner)
            continue
        value = min(values, key=lambda value: output.margin(value, row.low, row.high) or 0)
        figures[corner] = value
        distance = output.margin(value, row.low, row.high)
        if distance is not None:
            margins.append(distance)
    worst = min(margins) if margins else None
    if missing:
        status = "not measured"
    elif worst is None:
        status = "reported"
    elif worst >= 0:
        status = "met"
    else:
        status = "missed"
    return figures, worst, status


def row_lines(rows, printed, sources, pending):
    """The row table and the binding rows that have no figure."""
    lines = ["| row | tt | ss | ff | logic or layout | unit | limit | worst margin | source | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    unmeasured = []
    for row in rows:
        figures, worst, status = judge(row, printed)
        if status == "not measured" and not row.stretch:
            unmeasured.append(row.name)
        if row.stretch and status in ("met", "missed"):
            status = f"{status} (stretch)"
        elif status in ("missed", "not measured") and row.name in pending:
            status = f"{status}, on the pending list"
        cells = [output.format_number(figures[corner]) if corner in figures else
                 ("not judged" if corner not in row.corners else "none") for corner in CORNERS]
        source = sources[row.name]
        if source in ONE_RUN_SOURCES and len(row.corners) == 1:
            only = row.corners[0]
            cells = ["", "", "", output.format_number(figures[only]) if only in figures else "none"]
        else:
            cells.append("")
        if row.name in ESTIMATES:
            source = f"estimate ({source})"
        limit = row.limit if row.limit != "none" else "reported"
        lines.append(f"| {row.name} | {' | '.join(cells)} | {row.unit} | {limit} | {output.format_number(worst)} | "
                     f"{source} | {status} |")
    return lines, unmeasured


def cpu_lines(folder):
    """CPU seconds of every bench that ran in the sign-off, by corner, and their sum."""
    table, total = {}, 0.0
    for run in wireload._runs(folder):
        seconds = wireload.run_cpu(run)
        if seconds is None:
            raise output.OutputError(f"{run} printed no CPU")
        table.setdefault(run.parent.name, {})[run.name] = seconds
        total += seconds
    if not table:
        raise output.OutputError(f"{folder} holds no bench runs")
    lines = ["| bench | tt | ss | ff |", "|---|---|---|---|"]
    for bench in sorted(table, key=lambda name: -sum(table[name].values())):
        cells = [f"{table[bench][corner]:,.0f}" if corner in table[bench] else "" for corner in CORNERS]
        if set(table[bench]) - set(CORNERS):
            cells[0] = f"{sum(table[bench].values()):,.0f} (no corner)"
        lines.append(f"| {bench} | {' | '.join(cells)} |")
    lines.append(f"| all benches | {total / 60:,.0f} CPU minutes | | |")
    return lines


def run_line(folder, report):
    commit = output.recorded_commit(folder)
    verdict, release = report["verdict"], report["release"]
    kind = "release sign-off" if release else "sign-off"
    return f"the {kind} run of commit {commit[:7]} (`signoff run{' --release' if release else ''} signoff/pll.toml`, verdict {verdict})"


def read_report(folder):
    try:
        report = json.loads((Path(folder) / "report.json").read_text())
        report["verdict"], report["release"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise output.OutputError(f"{folder}/report.json: no verdict ({error})") from None
    return report


def count(number):
    return COUNTS[number] if number < len(COUNTS) else str(number)


def join(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def check_items(report, name):
    try:
        return report["checks"][name]["items"]
    except (KeyError, TypeError):
        raise output.OutputError(f"report.json: no {name} check with items") from None


def missed_where(status, row, printed):
    """(corners where the row's figure lies outside its limit, else a note in place of them) of one spec item."""
    figures = judge(row, printed)[0] if row else {}
    corners = [SHORT[corner] for corner in CORNERS if corner in figures and
               (output.margin(figures[corner], row.low, row.high) or 0) < 0]
    return corners, "no figure" if row and not figures else status


def verdict_text(report, rows, printed):
    """The datasheet's verdict sentences: the verdict, the binding rows and other items that kept it from PASS, the faults."""
    by_name = {row.name: row for row in rows}
    misses = []
    for item in check_items(report, "spec"):
        if item["status"] != "pass":
            name = item["name"].split("/")[0]
            corners, note = missed_where(item["status"], by_name.get(name), printed)
            misses.append((name, f" at {join(corners)}" if corners else f" ({note})", "pending" in item))
    others = [f"{check}:{item['name']}" for check, result in report["checks"].items() if check not in ("spec", "faults")
              for item in result.get("items", []) if item["status"] != "pass"]
    faults = check_items(report, "faults")
    escaped = [item["name"] for item in faults if item["status"] != "pass"]

    verdict = f"SIGNOFF {report['verdict']}"
    if not misses and not others and not escaped:
        opening = f"This run's verdict was {verdict}: every binding row met at every corner where it is judged"
    else:
        reasons = []
        if len(misses) == 1:
            name, where, listed = misses[0]
            missed = f"{name} is missed{where}" if where.startswith(" at ") else f"{name}{where} is missed"
            reasons.append(f"because {missed} and {'stands on' if listed else 'is not on'} the pending list")
        elif misses:
            listed = [name for name, _, on_list in misses if on_list]
            standing = "all stand" if len(listed) == len(misses) else "none stands" if not listed else \
                f"{join(listed)} {'stands' if len(listed) == 1 else 'stand'}"
            reasons.append(f"because {count(len(misses))} binding rows are missed ({join(name + where for name, where, _ in misses)}), "
                           f"and {standing} on the pending list")
        if others:
            reasons.append(f"{'and' if misses else 'because'} {join(others)} did not pass")
        opening = f"This run's verdict was {verdict}" + (f", {' '.join(reasons)}." if reasons else ".")
        opening += f" Every{' other' if misses else ''} binding row met at every corner where it is judged"

    one = len(faults) == 1
    planted = f"fault{'' if one else 's'} " + ("of the release run" if report["release"] else f"that run{'s' if one else ''} in every sign-off")
    if not faults:
        caught = "no planted fault ran"
    elif not escaped:
        caught = f"the {count(len(faults))} planted {planted} {'was' if one else 'were'} caught"
    else:
        caught_count = len(faults) - len(escaped)
        caught = (f"{count(caught_count)} of the {count(len(faults))} planted {planted} {'was' if caught_count == 1 else 'were'} "
                  f"caught, and {join(escaped)} {'was' if len(escaped) == 1 else 'were'} not")
    return f"{opening}, and {caught}."


def render(template, run, rows, verdict, cpu):
    missing = [place for place in PLACES if place not in template]
    if missing:
        raise output.OutputError(f"the template has no {', '.join(missing)}")
    header = f"<!-- generated by sweeps/datasheet.py from doc/datasheet.in.md and {run.split(' (')[0]}; do not edit -->\n"
    return header + (template.replace("{{run}}", run).replace("{{rows}}", "\n".join(rows)).replace("{{verdict}}", verdict)
                     .replace("{{cpu}}", "\n".join(cpu)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="output folder of a whole signoff run")
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    parser.add_argument("--output", type=Path, default=DATASHEET)
    arguments = parser.parse_args(argv)
    try:
        rows = wireload.read_rows()
        printed = worst_values(output.read_values(arguments.run))
        table, unmeasured = row_lines(rows, printed, row_sources(), pending_rows())
        report = read_report(arguments.run)
        text = render(arguments.template.read_text(), run_line(arguments.run, report), table,
                      verdict_text(report, rows, printed), cpu_lines(arguments.run))
    except (output.OutputError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    if unmeasured:
        print(f"datasheet: no figure for the binding rows {', '.join(unmeasured)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
