"""Runs of the same deck on the same cells, shared between the benches of one sign-off.

signoff starts every bench and corner as its own process, and several of them
simulate the same decks: the model bench and the logic bench fit the same
blocks at tt, the loop bench fits the same detector as the model bench, the
pfd bench and the model's helper fit run the same PFD decks, and a planted
fault reruns a whole bench although it changes one cell. When KRASP_RUN_CACHE
names a folder, each run is keyed by everything that ngspice reads: the deck
with every included file written out in full, the cells that the deck
instantiates (reached from its instances through every subcircuit), the run
folder's .spiceinit, the OSDI model library and the ngspice version. A run
whose key is already stored is not simulated again: its outputs are copied
into the run folder, with reused.txt naming the folder that simulated it, and
its cpu.txt reads 0. Runs with the same key at the same time wait for the
first. Without KRASP_RUN_CACHE every run simulates.

A fault's patch changes the cells or the decks that it touches, so their keys
change and those runs are simulated again; the runs that it does not touch
are the same simulations and are taken from the store.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

ENV = "KRASP_RUN_CACHE"
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.I)
UNSUPPORTED = re.compile(r"^\s*\.lib\s", re.I)
# files of a run folder that belong to the run that asks, not to the stored one
OWN = {"deck.sp", ".spiceinit", "cpu.txt", "reused.txt"}
RESULT = "result.txt"


class Unkeyable(Exception):
    """The deck reads something that the key cannot hold, so it is not stored."""


def folder():
    path = os.environ.get(ENV)
    return Path(path) if path else None


_FIXED = {}
_FIXED_LOCK = threading.Lock()


def _fixed_parts():
    """ngspice's version and the OSDI library's digest, once a process; the
    benches' worker threads ask at the same time."""
    with _FIXED_LOCK:
        if "parts" not in _FIXED:
            version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
            pdk = os.environ.get("PDK_ROOT", "")
            osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
            digest = hashlib.sha256(osdi.read_bytes()).hexdigest() if osdi.is_file() else ""
            _FIXED["parts"] = (version.stdout, digest)
        return _FIXED["parts"]


def _expand(text, base, depth=0):
    """Lines of text with every .include written out, recursively."""
    if depth > 20:
        raise Unkeyable("includes nest deeper than 20")
    lines = []
    for line in text.splitlines():
        if UNSUPPORTED.match(line):
            raise Unkeyable(f"a .lib line: {line.strip()}")
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        path = Path(found.group(1).strip("'\""))
        if not path.is_absolute():
            path = base / path
        if not path.is_file():
            raise Unkeyable(f"missing include {path}")
        lines += _expand(path.read_text(errors="replace"), path.parent, depth + 1)
    return lines


def _joined(lines):
    """Lines with their '+' continuations joined on, without blank and comment
    lines. ngspice drops those first, so a '+' line continues the last line
    that is neither; the kit's model cards put comment lines between .model
    and its parameters."""
    out = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def _instance_cell(line):
    """The subcircuit that an x line instantiates: its last token before the parameters."""
    tokens = []
    for token in line.split()[1:]:
        if token.lower() == "params:" or "=" in token:
            break
        tokens.append(token)
    return tokens[-1].lower() if tokens else None


def _pruned(lines):
    """Top-level lines, and of the subcircuits only those that an instance reaches,
    without comment lines."""
    top, blocks, order, current = [], {}, [], None
    for line in _joined(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            if current is not None:
                raise Unkeyable("a subcircuit inside another")
            current = words[1].lower()
            # a cell may be defined more than once (the kit's flop is); every
            # definition of a reached cell stays in the key
            blocks.setdefault(current, [])
            blocks[current].append(line)
            order.append(current)
        elif head == ".ends":
            if current is None:
                raise Unkeyable(".ends outside a subcircuit")
            blocks[current].append(line)
            current = None
        elif current is not None:
            blocks[current].append(line)
        else:
            top.append(line)
    if current is not None:
        raise Unkeyable(f"subcircuit {current} has no .ends")

    def cells(body):
        return {_instance_cell(line) for line in body if line.strip()[:1].lower() == "x"} - {None}

    reached, open_ = set(), cells(top)
    while open_:
        name = open_.pop()
        if name in reached:
            continue
        reached.add(name)
        open_ |= cells(blocks.get(name, []))
    # subcircuits by name, since the netlist's order of cells follows the bench
    kept = [line for name in sorted(set(order) & reached) for line in blocks[name]]
    return top + kept


def key(run_folder, deck):
    """Digest of everything that ngspice reads for this deck in this folder."""
    version, osdi = _fixed_parts()
    spiceinit = (run_folder / ".spiceinit").read_text()
    # the first line is the deck's title, which ngspice does not simulate
    title, _, rest = deck.partition("\n")
    body = "\n".join(_pruned(_expand(rest, run_folder)))
    digest = hashlib.sha256()
    for part in (version, osdi, spiceinit, body):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def _store(entry, run_folder, returncode, log):
    partial = entry.with_name(entry.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    for path in run_folder.iterdir():
        if path.is_file() and path.name not in OWN:
            shutil.copy2(path, partial / path.name)
    (partial / "origin.txt").write_text(f"{run_folder}\n")
    (partial / "log.txt").write_text(log)
    (partial / RESULT).write_text(f"{returncode}\n")
    os.rename(partial, entry)


def _load(entry, run_folder):
    for path in entry.iterdir():
        if path.name in ("origin.txt", "log.txt", RESULT):
            continue
        shutil.copy2(path, run_folder / path.name)
    origin = (entry / "origin.txt").read_text().strip()
    (run_folder / "reused.txt").write_text(
        f"not simulated here: the same deck on the same cells ran in {origin}, "
        "and its outputs are copied from there\n")
    return int((entry / RESULT).read_text()), (entry / "log.txt").read_text()


def simulate(run_folder, name, deck, simulate_here):
    """simulate_here() -> (returncode, cpu seconds, log), run only when no stored
    run has this deck's key. Returns the same triple, with 0 CPU seconds when
    the run was taken from the store."""
    store = folder()
    if store is None:
        return simulate_here()
    try:
        digest = key(run_folder, deck)
    except (Unkeyable, OSError) as exc:
        (run_folder / "reused.txt").write_text(f"simulated here, not stored: {exc}\n")
        return simulate_here()
    store.mkdir(parents=True, exist_ok=True)
    entry = store / digest
    with open(store / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / RESULT).is_file():
            returncode, log = _load(entry, run_folder)
            return returncode, 0.0, log
        returncode, cpu, log = simulate_here()
        _store(entry, run_folder, returncode, log)
        return returncode, cpu, log
