"""Readers of what signoff sim and signoff run leave in their output folders."""

import csv
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# signoff reads a printed figure with this pattern, so we read the logs with it too
VALUE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
RUN_LINE = re.compile(r"^(\w+) (\w[\w.+-]*)((?: \w+=\S+)*): (.*)$")
ROW_LINE = re.compile(r"^row (\w[\w.+-]*), ([^:]+): (.*)$")
FIGURES = re.compile(r"\w+=[^,]+(?:, \w+=[^,]+)*(?: and \d+ more)?")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class OutputError(Exception):
    pass


def commit(root=ROOT):
    """HEAD of the checkout, marked -dirty when the work tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True, check=True).stdout
    return head + "-dirty" * bool(status.strip())


def recorded_commit(folder):
    """The commit written beside an output folder as FOLDER.commit."""
    path = Path(str(folder).rstrip("/") + ".commit")
    try:
        text = path.read_text().strip()
    except OSError as error:
        raise OutputError(f"{path}: {error.strerror}") from None
    if not re.fullmatch(r"[0-9a-f]{40}(-dirty)?", text):
        raise OutputError(f"{path} holds no commit: {text[:60]!r}")
    return text


def number(word):
    return float(word) if re.fullmatch(NUMBER, word) else word


def parse_where(where):
    """('corner', {parameter: value}) of a point as signoff writes it, such as 'tt_0p70v_25c cwire=3e-16'."""
    corner, *changes = where.split()
    if not changes == [word for word in changes if re.fullmatch(r"\w+=\S+", word)]:
        raise OutputError(f"unreadable point {where!r}")
    return corner, {name: number(value) for name, value in (word.split("=", 1) for word in changes)}


def read_values(folder):
    """[(row, corner, changes, value)] of FOLDER/spec/values.csv. A missing or garbled file raises OutputError."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise OutputError(f"{path}: {error.strerror}") from None
    table = list(csv.reader(lines))
    if not table or table[0] != VALUES_HEADER:
        raise OutputError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = []
    for line_number, entry in enumerate(table[1:], start=2):
        if len(entry) != len(VALUES_HEADER) or not re.fullmatch(NUMBER, entry[2]) or not math.isfinite(float(entry[2])):
            raise OutputError(f"{path}:{line_number}: unreadable line {','.join(entry)!r}")
        corner, changes = parse_where(entry[1])
        found.append((entry[0], corner, changes, float(entry[2])))
    return found


def read_sim_output(text):
    """What signoff sim printed: ({(bench, corner, changes): fault or ''}, {row: (status, text)}).

    changes is a sorted tuple of (parameter, value). A run whose summary is not a list of figures failed.
    """
    runs, rows = {}, {}
    for line in text.splitlines():
        if match := ROW_LINE.match(line):
            rows[match[1]] = (match[2], match[3])
        elif match := RUN_LINE.match(line):
            _, changes = parse_where(match[2] + match[3])
            fault = "" if FIGURES.fullmatch(match[4]) else match[4]
            runs[(match[1], match[2], tuple(sorted(changes.items())))] = fault
    return runs, rows


def run_folder(folder, bench, corner, changes=()):
    """The folder of one run, named as signoff names it."""
    point = " ".join([corner, *(f"{name}={value}" for name, value in changes)])
    return Path(folder) / "spec" / bench / re.sub(r"[^\w.+-]", "_", point)


def log_figures(run):
    """{name: [values]} of the lines 'name = number' in a run's logs; a figure that is not a number is nan."""
    logs = [Path(run) / name for name in ("run.log", "post.log", "command.log")]
    if not any(log.exists() for log in logs):
        raise OutputError(f"{run} holds no log")
    found = {}
    for log in filter(Path.exists, logs):
        for match in filter(None, map(VALUE_LINE.match, log.read_text(errors="replace").splitlines())):
            if match[3].strip() == "bytes.":
                continue
            value = float(match[2]) if re.fullmatch(NUMBER, match[2]) else math.nan
            found.setdefault(match[1].lower(), []).append(value)
    return found


def margin(value, low=None, high=None):
    """Distance inside the limits (negative outside), as signoff judges a row; None without a limit."""
    distances = [sign * (value - bar) for sign, bar in ((1, low), (-1, high)) if bar is not None]
    return min(distances) if distances else None


def format_number(value, digits=4):
    if value is None:
        return ""
    if not math.isfinite(value):
        return "none"
    # adding zero turns a negative zero (a margin of exactly nothing) into 0
    return f"{value + 0.0:.{digits}g}"


def simulate(arguments, folder):
    """Run signoff sim into folder, keeping its command line and printout beside it as FOLDER.command and FOLDER.stdout."""
    command = ["signoff", "sim", *arguments, "--out", str(folder)]
    Path(folder).parent.mkdir(parents=True, exist_ok=True)
    Path(str(folder) + ".command").write_text(" ".join(command) + "\n")
    with open(str(folder) + ".stdout", "w") as stream:
        subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, check=False)
