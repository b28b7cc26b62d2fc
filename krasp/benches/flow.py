import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from krasp.flowmeas import (logic_cells, report_corner, route_violations, timing_clean,
                            total_power_mw, worst_slacks_ns)
from krasp.spice import ROOT, SimulationError

FIGURES = ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
           "setup_slack_fast_ns", "hold_slack_fast_ns", "cell_count", "area_um2", "power_mw"]

DESIGN = "krasp_logic"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "krasp_logic.sdc"
TIMING = ROOT / "flow" / "timing.tcl"

# signoff runs its benches side by side, so the flow keeps to one thread
THREADS = 1
FLOW_MINUTES = 40
SESSION_MINUTES = 5

# timing corner: the platform's list of Liberty files
LIBERTY = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}

# toggles of every input per reference period, for the power at typical
ACTIVITY = 0.1


def progress(message):
    print(message, file=sys.stderr, flush=True)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise SimulationError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    return Path(home)


def call(command, log, cwd, minutes, env=None):
    """Run a tool in its own process group, so that a time-out ends its children too."""
    with open(log, "w") as out:
        process = subprocess.Popen([str(part) for part in command], cwd=cwd, env=env, stdout=out,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SimulationError(f"{Path(command[0]).name} ran past {minutes} minutes; see {log}") from None
    if code != 0:
        raise SimulationError(f"{Path(command[0]).name} exited with {code}; see {log}")
    return Path(log).read_text(errors="replace")


def make_command(work, *targets):
    return ["make", "-f", flow_home() / "Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]


def liberty_files(work, folder):
    text = call(make_command(work, "-s", *(f"print-{name}" for name in LIBERTY.values())),
                folder / "liberty.log", work, 2)
    files = {}
    for corner, name in LIBERTY.items():
        lines = [line[len(name) + 2:].split() for line in text.splitlines() if line.startswith(name + ": ")]
        if len(lines) != 1 or not lines[0]:
            raise SimulationError(f"the flow gave no single list {name}; see {folder / 'liberty.log'}")
        missing = [path for path in lines[0] if not Path(path).is_file()]
        if missing:
            raise SimulationError(f"{name} names missing files: {' '.join(missing)}")
        files[corner] = lines[0]
    return files


def time_corner(corner, libraries, results, folder):
    report = folder / f"timing_{corner}.rpt"
    env = dict(os.environ,
               TIMING_CORNER=corner,
               TIMING_LIBERTY=" ".join(libraries),
               TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(SDC),
               TIMING_REPORT=str(report))
    if corner == "typical":
        env["TIMING_ACTIVITY"] = str(ACTIVITY)
    log = call(["openroad", "-no_init", "-no_splash", "-threads", THREADS, "-exit", TIMING],
               folder / f"timing_{corner}.log", folder, SESSION_MINUTES, env)
    errors = [line for line in log.splitlines() if line.startswith(("[ERROR", "Error"))]
    if errors:
        raise SimulationError(f"OpenROAD at {corner}: {errors[0]}")
    if not report.is_file():
        raise SimulationError(f"OpenROAD at {corner} wrote no report")
    text = report.read_text()
    if report_corner(text) != corner:
        raise SimulationError(f"{report} is not the {corner} corner's")
    if not timing_clean(text):
        raise SimulationError(f"check_setup at {corner} left paths untimed; see {report}")
    return text


def run(corner, **options):
    folder = corner.rundir / "flow"
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # FLOW
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    progress(f"flow: synthesis to route in {work}")
    call(make_command(work, logs / "6_report.log"), folder / "flow.log", work, FLOW_MINUTES)
    for path in (results / "6_final.odb", results / "6_final.spef",
                 logs / "5_2_route.log", reports / "5_route_drc.rpt"):
        if not path.is_file():
            raise SimulationError(f"the flow left no {path}")

    violations = route_violations((logs / "5_2_route.log").read_text(errors="replace"),
                                  (reports / "5_route_drc.rpt").read_text(errors="replace"))

    # TIMING
    libraries = liberty_files(work, folder)
    figures = {"route_violations": violations}
    for name in ("slow", "fast"):
        progress(f"flow: timing at {name}")
        setup, hold = worst_slacks_ns(time_corner(name, libraries[name], results, folder))
        figures[f"setup_slack_{name}_ns"] = setup
        figures[f"hold_slack_{name}_ns"] = hold

    # AREA AND POWER
    progress("flow: power at typical")
    typical = time_corner("typical", libraries["typical"], results, folder)
    figures["cell_count"], figures["area_um2"] = logic_cells(typical)
    figures["power_mw"] = total_power_mw(typical)
    return figures
