"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from krasp import runcache

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"
OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"

# Two ngspice processes per bench, so that signoff's own parallel corners do
# not oversubscribe the machine.
WORKERS = 2

# Wire estimates of the nets that span cells, from their lengths on the
# floorplan sketch at 0.2 fF/um (doc/notes/schematic_rules.md). Cells use them
# as {route_NAME*cap_scale*wire_scale}.
ROUTES = {
    "route_phase": 3e-15,   # p0..p9 with their taps and phase buffers, 15 um
    "route_ring": 6e-15,    # the ring's shared control nodes, 30 um
    "route_vctrl": 8e-15,   # filter, pumps and ring control, 40 um
    "route_nbias": 12e-15,  # bias to ring control and both pumps, 60 um
    "route_ref": 8e-15,     # ref buffer to sampler, pulse_gen and pfd, 40 um
    "route_div": 6e-15,     # divider to pfd and logic, 30 um
}


def junctions(nfin):
    """Junction areas and perimeters of a transistor by the schematic rule."""
    area = nfin * 27e-9 * 27e-9
    perimeter = nfin * 27e-9 + 54e-9
    return f"asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    header: Path
    netlist: Path
    rundir: Path
    seed: str = ""
    extra: dict = field(default_factory=dict)


def corner_from_env(env=None):
    env = os.environ if env is None else env
    needed = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
              "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE", "SIGNOFF_HEADER",
              "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not env.get(name)]
    if missing:
        raise SimulationError("environment lacks " + ", ".join(missing)
                              + " (run the bench through signoff)")
    header = Path(env["SIGNOFF_HEADER"])
    netlist = Path(env["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return Corner(
        name=env["SIGNOFF_CORNER"],
        process=env["SIGNOFF_PROCESS"],
        vdd=float(env["SIGNOFF_VDD"]),
        temp=float(env["SIGNOFF_TEMP"]),
        res_scale=float(env["SIGNOFF_RES_SCALE"]),
        cap_scale=float(env["SIGNOFF_CAP_SCALE"]),
        header=header,
        netlist=netlist,
        rundir=Path(env["SIGNOFF_DIR"]),
        seed=env.get("SIGNOFF_SEED", ""),
    )


def preamble(corner, wire_scale=1.0, temp=None, includes=()):
    """Header, netlist and levels above, as the first lines of a deck."""
    lines = [f".include {corner.header}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines.append(f".param wire_scale={wire_scale:g}")
    lines.append(".param " + " ".join(f"{name}={value:g}" for name, value in ROUTES.items()))
    lines.append(f".include {corner.netlist}")
    for name in includes:
        path = Path(name)
        if not path.is_absolute():
            path = CIRCUITS / name if (CIRCUITS / name).exists() else ROOT / name
        if not path.is_file():
            raise SimulationError(f"missing include {path}")
        lines.append(f".include {path}")
    return "\n".join(lines)


# ngspice prints "name = value" for .meas and for print of a scalar
MEAS_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\b", re.M)
FATAL = re.compile(r"(timestep too small|simulation aborted|"
                   r"Error:|error on line|unknown subckt|could not find|"
                   r"no such vector|doAnalyses: )", re.I)


@dataclass
class Result:
    name: str
    folder: Path
    values: dict
    log: str

    def wave(self, filename="wave.txt"):
        return read_wrdata(self.folder / filename)


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    osdi = OSDI.replace("$PDK_ROOT", pdk)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def _ngspice(folder, name):
    """ngspice -b deck.sp in folder: exit code, the child's CPU seconds from
    wait4, and stdout followed by stderr."""
    out_path, err_path = folder / "run.out", folder / "run.err"
    with out_path.open("w") as out, err_path.open("w") as err:
        try:
            proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                    stdout=out, stderr=err, stdin=subprocess.DEVNULL)
        except FileNotFoundError as exc:
            raise SimulationError("ngspice is not on PATH") from exc
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    log = out_path.read_text(errors="replace") + err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    return proc.returncode, usage.ru_utime + usage.ru_stime, log


def run(corner, name, deck, expect=()):
    """Run one deck in its own folder and return the printed scalars.

    Every name in expect must be printed exactly once with a finite value,
    because a failed .meas keeps its old value and an aborted ASAP7 run can
    still exit with code 0.
    """
    folder = corner.rundir / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / "deck.sp"
    if not deck.lstrip().startswith("*"):
        deck = f"* {name}\n" + deck
    if not deck.rstrip().endswith(".end"):
        deck = deck.rstrip() + "\n.end\n"
    path.write_text(deck)
    returncode, cpu, log = runcache.simulate(folder, name, deck,
                                             lambda: _ngspice(folder, name))
    (folder / "run.log").write_text(log)
    # the run's own CPU seconds, children of ngspice included, for the CPU table
    # (0 for a run taken from the run store, krasp/runcache.py)
    (folder / "cpu.txt").write_text(f"{cpu:.2f}\n")
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {returncode}, see {folder}/run.log")
    bad = FATAL.search(log)
    if bad:
        raise SimulationError(f"{name}: '{bad.group(0)}' in {folder}/run.log")
    values = {}
    counts = {}
    for key, text in MEAS_LINE.findall(log):
        key = key.lower()
        counts[key] = counts.get(key, 0) + 1
        values[key] = float(text)
    for key in expect:
        key = key.lower()
        if counts.get(key, 0) != 1:
            raise SimulationError(f"{name}: '{key}' printed {counts.get(key, 0)} times")
        if not np.isfinite(values[key]):
            raise SimulationError(f"{name}: '{key}' is not finite")
    return Result(name, folder, values, log)


def run_many(corner, jobs):
    """jobs: list of (name, deck, expect). Results come back in job order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run, corner, name, deck, expect)
                   for name, deck, expect in jobs]
        return [future.result() for future in futures]


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = [name.lower() for name in handle.readline().split()]
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable data") from exc
    if data.shape[0] < 2 or data.shape[1] != len(names) or not names or names[0] != "time":
        raise SimulationError(f"{path}: {data.shape} does not match {names}")
    return {name: data[:, index] for index, name in enumerate(names)}


def wrdata_lines(filename, vectors):
    """Control lines that write vectors with their names on the first line."""
    return ["set wr_vecnames", "set wr_singlescale",
            f"wrdata {filename} " + " ".join(vectors)]
