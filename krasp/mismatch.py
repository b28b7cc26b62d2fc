"""Per-instance copies of subcircuits with a random threshold shift on every transistor.

Each transistor gets delvtrand drawn from a normal law of sigma / sqrt(nfin),
and every instance gets its own copy of its subcircuit (named cell__path), so
no two instances share a draw. The draws come from numpy's default generator
with a fixed seed, in the order of the netlist, so a seed always gives the
same circuit.
"""

import re
from pathlib import Path

import numpy as np

from krasp.spice import SimulationError

SIGMA = 25e-3                 # V for one fin
NFIN = re.compile(r"\bnfin\s*=\s*(\S+)", re.I)


def read_subckts(paths):
    """Subcircuits of the files by lower-case name: (port line, body lines)."""
    subckts = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt":
                if current is not None:
                    raise SimulationError(f"{path}: .subckt {current[0]} inside another")
                current = (words[1].lower(), words[2:], [])
            elif key == ".ends":
                if current is None:
                    raise SimulationError(f"{path}: .ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(line)
        if current is not None:
            raise SimulationError(f"{path}: .subckt {current[0]} has no .ends")
    return subckts


class Mismatch:
    """Per-instance copies of subckts with delvtrand on every transistor, for one seed."""

    def __init__(self, subckts, seed, sigma=SIGMA):
        self.subckts = subckts
        self.rng = np.random.default_rng(seed)
        self.sigma = sigma
        self.definitions = []
        self.shifts = {}          # instance path and device: delvtrand in V

    def copy(self, cell, path):
        """A copy of cell for the instance at path; returns the copy's name."""
        cell = cell.lower()
        if cell not in self.subckts:
            raise SimulationError(f"no subcircuit {cell} to copy")
        ports, body = self.subckts[cell]
        name = f"{cell}__{path.replace('.', '_')}"
        lines = [f".subckt {name} " + " ".join(ports)]
        for line in body:
            words = line.split()
            kind = words[0][:1].lower()
            if kind in ("n", "m"):
                lines.append(self.shifted(line, f"{path}.{words[0].lower()}"))
            elif kind == "x":
                sub = words[-1].lower()
                if sub in self.subckts:
                    words[-1] = self.copy(sub, f"{path}.{words[0].lower()}")
                    line = " ".join(words)
                lines.append(line)
            else:
                lines.append(line)
        lines.append(".ends")
        self.definitions.append("\n".join(lines))
        return name

    def shifted(self, line, where):
        match = NFIN.search(line)
        if not match:
            raise SimulationError(f"{where}: transistor without nfin")
        try:
            nfin = float(match.group(1))
        except ValueError as exc:
            raise SimulationError(f"{where}: nfin '{match.group(1)}' is not a number") from exc
        if nfin <= 0:
            raise SimulationError(f"{where}: nfin must be positive")
        if re.search(r"\bdelvtrand\s*=", line, re.I):
            raise SimulationError(f"{where}: already has delvtrand")
        shift = float(self.rng.standard_normal()) * self.sigma / np.sqrt(nfin)
        self.shifts[where] = shift
        # ngspice reads ';' as the start of a comment, so the draw goes before it
        body, sep, comment = line.partition(";")
        return f"{body.rstrip()} delvtrand={shift:.6e}" + (f" {sep}{comment}" if sep else "")

    def text(self):
        return "\n".join(self.definitions)
