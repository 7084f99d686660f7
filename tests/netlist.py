"""A small reader of the project's hand-written subcircuits, for the netlist tests."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LEAVES = ["bias", "pfd", "lockdet", "cp", "lpf", "vco_bias", "vco_cell", "c2c", "outbuf", "div2", "divm"]
PARENTS = ["vco", "divider", "pll_top"]
PARAMETER = re.compile(r"^\w+\s*=")


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.elements = []

    def fets(self):
        """{device: (nodes, model, parameters, comment)} of the FinFETs."""
        found = {}
        for words, comment in self.elements:
            if words[0][0].upper() == "N":
                parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
                found[words[0]] = (words[1:5], words[5], parameters, comment)
        return found

    def nets(self):
        """Every net that an element of the subcircuit touches."""
        found = set()
        for words, _ in self.elements:
            kind = words[0][0].upper()
            if kind == "N":
                found.update(words[1:5])
            elif kind in "RC":
                found.update(words[1:3])
            elif kind == "X":
                nodes = [word for word in words[1:] if not PARAMETER.match(word)]
                found.update(nodes[:-1])
        return found


def read(path):
    """The subcircuits of one file, with continuation lines joined and inline comments kept apart."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found, current = {}, None
    for line in lines:
        body, _, comment = line.partition(" $ ")
        words = body.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1], [word for word in words[2:] if not PARAMETER.match(word)])
            found[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current.elements.append((words, comment.strip()))
    return found


def cell(name):
    subcircuits = read(CELLS / f"{name}.sp")
    if name not in subcircuits:
        raise ValueError(f"cells/{name}.sp defines no subcircuit {name}")
    return subcircuits[name]
