#!/usr/bin/env python3
"""Wire-load study: every row's bench with cwire doubled, against the same rows at 0.15 fF."""

import argparse
import dataclasses
import math
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_output as output  # noqa: E402

ROOT = output.ROOT
CONFIG = "signoff/pll.toml"
LIMITS = ROOT / "signoff" / "pll.limits.toml"
CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
BASE_CWIRE = 0.15e-15
DOUBLED_CWIRE = 0.3e-15
DOUBLED_AT = "cwire=0.3e-15"
WORK = Path("build/work/sweeps/wireload")
REPORT = ROOT / "doc" / "wireload.md"


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = CORNERS

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    @property
    def limit(self):
        words = [f"{word} {bar:g}" for word, bar in (("at least", self.low), ("at most", self.high)) if bar is not None]
        return ", ".join(words) or "none"


@dataclasses.dataclass
class Column:
    """One cwire setting: its figures by (row, corner), the faults that signoff printed, and the commit."""

    label: str
    folder: Path
    commit: str
    values: dict = dataclasses.field(default_factory=dict)
    row_faults: dict = dataclasses.field(default_factory=dict)
    run_faults: dict = dataclasses.field(default_factory=dict)
    fault: str = ""
    cpu_s: float = 0.0
    no_cpu: list = dataclasses.field(default_factory=list)


def read_rows(path=LIMITS):
    with open(path, "rb") as stream:
        limits = tomllib.load(stream)
    return [Row(entry["name"], entry.get("figure", ""), entry.get("min"), entry.get("max"), entry.get("unit", ""),
                entry.get("stretch", False), tuple(entry.get("corners", CORNERS))) for entry in limits["spec"]]


def built_benches(path=ROOT / CONFIG):
    with open(path, "rb") as stream:
        return {entry["name"] for entry in tomllib.load(stream).get("bench", [])}


def read_column(column, rows, cwire=None):
    """Fill a column from its folder; cwire is the value every point must carry, or None for plain corners."""
    wanted = {} if cwire is None else {"cwire": cwire}
    by_name = {row.name: row for row in rows}
    try:
        found = output.read_values(column.folder)
    except output.OutputError as error:
        column.fault = str(error)
        return column
    for name, corner, changes, value in found:
        if changes != wanted:
            raise output.OutputError(f"{column.folder}: row {name} at {corner} ran with {changes}, not {wanted}")
        row = by_name.get(name)
        if row is None:
            continue
        earlier = column.values.get((name, corner))
        if earlier is None or (output.margin(value, row.low, row.high) or 0) < (output.margin(earlier, row.low, row.high) or 0):
            column.values[(name, corner)] = value

    stdout = Path(str(column.folder).rstrip("/") + ".stdout")
    if stdout.exists():
        runs, row_lines = output.read_sim_output(stdout.read_text())
        column.run_faults = {(bench, corner): fault for (bench, corner, _), fault in runs.items() if fault}
        column.row_faults = {name: text for name, (status, text) in row_lines.items() if status == "not measured"}
    column.cpu_s, column.no_cpu = 0.0, []
    for run in _runs(column.folder):
        seconds = run_cpu(run)
        if seconds is None:
            column.no_cpu.append(f"{run.parent.name}/{run.name}")
        else:
            column.cpu_s += seconds

    # signoff drops every corner of a row when one corner fails, so a run that did finish is read from its log
    for row in rows:
        for corner in row.corners:
            run = output.run_folder(column.folder, row.bench, corner, tuple(wanted.items()))
            if (row.name, corner) in column.values or (row.bench, corner) in column.run_faults or not run.is_dir():
                continue
            try:
                printed = [value for value in output.log_figures(run).get(row.quantity, []) if math.isfinite(value)]
            except output.OutputError:
                continue
            if printed:
                column.values[(row.name, corner)] = min(printed, key=lambda value: output.margin(value, row.low, row.high) or 0)
    return column


def _runs(folder):
    return [run for run in sorted((Path(folder) / "spec").glob("*/*")) if run.is_dir()]


# the loop and model benches end with "cpu: N s at CORNER" where the others print cpu_s
CPU_LINE = re.compile(r"(?m)^cpu: ([0-9.]+) s at ")


def run_cpu(run):
    """CPU seconds that a run printed (its last cpu_s, or the loop and model benches' closing line), or None."""
    try:
        printed = output.log_figures(run).get("cpu_s", [])
    except output.OutputError:
        return None
    if printed and math.isfinite(printed[-1]):
        return printed[-1]
    log = Path(run) / "command.log"
    closing = CPU_LINE.findall(log.read_text(errors="replace")) if log.exists() else []
    return float(closing[-1]) if closing else None


def cell(column, row, corner):
    """(value, reason): the figure, or None with the reason it is missing."""
    if (row.name, corner) in column.values:
        return column.values[(row.name, corner)], ""
    reason = (column.fault or column.run_faults.get((row.bench, corner)) or column.row_faults.get(row.name)
              or f"no value in {column.folder}/spec/values.csv")
    return None, reason


def study(rows, built, base, doubled):
    """Table lines and counts of the binding rows: read, held at 0.3 fF, failed."""
    entries, counts = [], {"read": 0, "held": 0, "failed": 0, "not built": 0}
    for row in rows:
        kind = "stretch" if row.stretch else "binding"
        if row.bench not in built:
            entries.append((row, "", kind, None, None, "not built"))
            counts["not built"] += not row.stretch
            continue
        read, held = True, True
        for corner in row.corners:
            before, why_before = cell(base, row, corner)
            after, why_after = cell(doubled, row, corner)
            problems = [f"0.15 fF: {why_before}"] * (before is None) + [f"0.3 fF: {why_after}"] * (after is None)
            read &= not problems
            after_margin = output.margin(after, row.low, row.high) if after is not None else None
            held &= after_margin is None or after_margin >= 0
            entries.append((row, corner, kind, before, after, "; ".join(problems)))
        if not row.stretch:
            counts["read"] += read
            counts["held"] += read and held
            counts["failed"] += not read
    return entries, counts


def render(entries, counts, base, doubled, commands):
    lines = [f"Generated by sweeps/wireload.py on commit {doubled.commit}; do not edit.", "", "# Wire-load study", ""]
    lines += [
        "Every local net of every cell carries the corner parameter cwire, 0.15 fF at each corner. "
        "This study reruns the bench of every row of the specification with cwire doubled to 0.3 fF, at each "
        "corner where the row is judged, and sets each figure beside the same figure at 0.15 fF. "
        "The margin is the distance of the figure inside its limit, in the row's unit, so a negative margin is a miss "
        "and a falling margin means the row is sensitive to wire load.",
        "",
        f"The 0.3 fF column ran on commit {doubled.commit} and the 0.15 fF column on commit {base.commit}. "
        "Every figure comes from the schematic (transistors), or from the loop model with its parameters measured "
        "on the schematic, as each row's own description in the limits says.",
        "",
        f"Verdict: {counts['read']} binding rows read at both loads, {counts['held']} held at 0.3 fF, "
        f"{counts['failed']} failed, {counts['not built']} not built.",
        "",
        "| row | corner | kind | limit | unit | at 0.15 fF | at 0.3 fF | margin at 0.15 fF | margin at 0.3 fF | change |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    failures = []
    for row, corner, kind, before, after, problem in entries:
        margins = [output.margin(value, row.low, row.high) if value is not None else None for value in (before, after)]
        change = margins[1] - margins[0] if None not in margins else None
        shown = [output.format_number(value) for value in (before, after, *margins, change)]
        if problem == "not built":
            shown = ["not built", "not built", "", "", ""]
        elif problem:
            shown = [text or "failed" for text in shown[:2]] + shown[2:]
            failures.append(f"- {row.name} at {corner}: {problem}")
        lines.append(f"| {row.name} | {corner} | {kind} | {row.limit} | {row.unit} | " + " | ".join(shown) + " |")
    if failures:
        lines += ["", "## Failures", "", "A row that gave no figure is listed here with the reason that signoff gave.", "", *failures]
    lines += ["", "## Runs", "",
              f"The 0.15 fF column took {base.cpu_s / 60:.0f} CPU minutes and the 0.3 fF column "
              f"{doubled.cpu_s / 60:.0f}, summed from the CPU that each run printed"
              + "".join(f"; {len(column.no_cpu)} runs of the {column.label} column printed none "
                        f"({', '.join(column.no_cpu)})" for column in (base, doubled) if column.no_cpu)
              + ". The runs were:", ""]
    lines += [f"    {command}" for command in commands]
    return "\n".join(lines) + "\n"


def simulate(benches, folder, jobs, at=()):
    output.simulate([CONFIG, *benches, *(word for setting in at for word in ("--at", setting)), "-j", str(jobs)], folder)


def _command(folder):
    path = Path(str(folder) + ".command")
    try:
        return path.read_text().strip()
    except OSError as error:
        raise output.OutputError(f"{path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base", default=os.environ.get("WIRELOAD_BASE") or None,
                        help="an output folder of signoff run on this commit, read in place of the 0.15 fF runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--read-only", action="store_true", help="write the report from the folders of an earlier run")
    args = parser.parse_args(argv)

    rows, built = read_rows(), built_benches()
    benches = sorted({row.bench for row in rows if row.bench in built})
    here = output.commit()
    doubled_folder = args.work / "cwire_0p30"
    base_folder = Path(args.base) if args.base else args.work / "cwire_0p15"

    # 0.3 fF, then 0.15 fF unless a sign-off run gives it
    if not args.read_only:
        doubled_folder.parent.mkdir(parents=True, exist_ok=True)
        Path(str(doubled_folder) + ".commit").write_text(here + "\n")
        simulate(benches, doubled_folder, args.jobs, [DOUBLED_AT])
        if not args.base:
            Path(str(base_folder) + ".commit").write_text(here + "\n")
            simulate(benches, base_folder, args.jobs)
    commands = [_command(doubled_folder)]
    commands.append(f"signoff run -j N {CONFIG} (make signoff), read from {base_folder}" if args.base else _command(base_folder))

    doubled = read_column(Column("0.3 fF", doubled_folder, output.recorded_commit(doubled_folder)), rows, DOUBLED_CWIRE)
    base = read_column(Column("0.15 fF", base_folder, output.recorded_commit(base_folder)), rows)
    if args.base and (base.commit != doubled.commit or base.commit.endswith("-dirty")):
        sys.exit(f"wireload: {base_folder} ran on {base.commit} and the 0.3 fF runs on {doubled.commit}; "
                 "the base must be a sign-off of the same clean commit")

    entries, counts = study(rows, built, base, doubled)
    args.report.write_text(render(entries, counts, base, doubled, commands))
    print(f"wireload: {counts['read']} binding rows read, {counts['held']} held at 0.3 fF, {counts['failed']} failed; {args.report}")
    return 1 if counts["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
