"""Icarus reset test of krasp_logic: every output bit after reset, unknowns counted."""

import re
import subprocess
from pathlib import Path

from krasp.logic.runner import RTL, SOURCES, LogicError

TESTBENCH = Path(__file__).resolve().parent / "reset_tb.sv"

# output widths of krasp_logic
OUTPUTS = {"rdata": 8, "en": 1, "preset_en": 1, "band": 5, "ss_en": 1, "nudge": 1,
           "cp_en": 1, "dz_en": 1, "dz": 4, "lock": 1, "cal_fail": 1}
PHASES = ["held"] + [f"addr{index}" for index in range(8)]
LINE = re.compile(r"RESET (\S+) (\S+) ([01xzXZ]+)")


def count_unknowns(text):
    """Unknown (x or z) bits over every expected output line of the testbench.

    Returns (unknown bits, bits read). A missing, repeated, garbled or
    misnamed line raises LogicError.
    """
    seen = {}
    finished = False
    for line in text.splitlines():
        if not line.startswith("RESET"):
            continue
        if line.strip() == "RESET done":
            finished = True
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise LogicError(f"unparsed testbench line {line!r}")
        phase, name, bits = match.groups()
        if phase not in PHASES or name not in OUTPUTS:
            raise LogicError(f"unexpected output {phase} {name}")
        if len(bits) != OUTPUTS[name]:
            raise LogicError(f"{name} reads {len(bits)} bits, not {OUTPUTS[name]}")
        if (phase, name) in seen:
            raise LogicError(f"{phase} {name} printed twice")
        seen[(phase, name)] = bits
    missing = [f"{phase} {name}" for phase in PHASES for name in OUTPUTS
               if (phase, name) not in seen]
    if missing:
        raise LogicError(f"the reset test printed no value for {', '.join(missing)}")
    if not finished:
        raise LogicError("the reset test did not finish")
    unknown = sum(bit in "xzXZ" for bits in seen.values() for bit in bits)
    return unknown, sum(len(bits) for bits in seen.values())


def reset_test(workdir, sources=None):
    """Compile and run the reset testbench; returns {"reset_unknowns", "bits"}."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [RTL / name for name in SOURCES] if sources is None else list(sources)
    for path in [TESTBENCH, *sources]:
        if not Path(path).is_file():
            raise LogicError(f"{path} does not exist")
    binary = workdir / "reset_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(binary), str(TESTBENCH),
         *map(str, sources)], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise LogicError(f"iverilog failed: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (workdir / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed: {run.stderr.strip()}")
    unknown, bits = count_unknowns(run.stdout)
    return {"reset_unknowns": unknown, "bits": bits}
