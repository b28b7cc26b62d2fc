"""Builds krasp_logic for Icarus and runs the cocotb cases in two processes."""

import json
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from krasp.logic.plan import CASES, CaseError
from krasp.model.params import LoopParams
from krasp.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl"
SOURCES = ["freq_counter.sv", "lock_monitor.sv", "krasp_regs.sv", "krasp_ctrl.sv",
           "krasp_logic.sv"]
TOP = "krasp_logic"
PROCESSES = 2
SEED = 1


class LogicError(SimulationError):
    pass


def build(workdir):
    from cocotb_tools.runner import get_runner

    sources = [RTL / name for name in SOURCES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise LogicError(f"missing RTL: {', '.join(missing)}")
    build_dir = Path(workdir) / "build"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir,
                     timescale=("1ps", "1ps"), always=True,
                     log_file=Path(workdir) / "build.log")
    except (Exception, SystemExit) as exc:
        raise LogicError(f"Icarus could not build {TOP}: {exc}") from exc
    return runner, build_dir


def read_results(results_path, xml_path, names):
    """One entry per case name. A case with no record or a failed xml verdict is a miss."""
    records = {}
    if results_path.is_file():
        for line in results_path.read_text().splitlines():
            try:
                entry = json.loads(line)
            except json.JSONDecodeError as exc:
                raise LogicError(f"{results_path}: unparsed line {line!r}") from exc
            records[entry["name"]] = entry

    verdicts = {}
    if xml_path is not None and Path(xml_path).is_file():
        for case in ElementTree.parse(xml_path).getroot().iter("testcase"):
            failed = case.find("failure") is not None or case.find("error") is not None
            verdicts[case.get("name")] = not failed

    results = {}
    for name in names:
        entry = records.get(name, {"name": name, "passed": False, "figures": {},
                                   "misses": ["the case left no record"]})
        if verdicts.get(name) is False and entry["passed"]:
            entry = dict(entry, passed=False, misses=["the simulator reports a failure"])
        if name not in verdicts:
            entry = dict(entry, passed=False,
                         misses=entry["misses"] + ["the simulator reports no verdict"])
        results[name] = entry
    return results


def run_group(workdir, params_path, names, index):
    test_dir = Path(workdir) / f"group{index}"
    test_dir.mkdir(parents=True, exist_ok=True)
    results_path = test_dir / "cases.jsonl"
    results_path.unlink(missing_ok=True)
    runner, build_dir = build(test_dir)
    xml_path = None
    try:
        xml_path = runner.test(test_module="krasp.logic.cases", hdl_toplevel=TOP,
                               build_dir=build_dir, test_dir=test_dir, testcase=names,
                               timescale=("1ps", "1ps"), seed=SEED,
                               extra_env={"KRASP_LOGIC_PARAMS": str(params_path),
                                          "KRASP_LOGIC_RESULTS": str(results_path)},
                               log_file=test_dir / "sim.log")
    except SystemExit:
        # the runner ends with SystemExit when a case fails; the records say which
        xml_path = test_dir / "results.xml"
    except Exception as exc:
        raise LogicError(f"the simulation of {names} did not run: {exc}") from exc
    if not results_path.is_file() or not Path(xml_path).is_file():
        log_path = test_dir / "sim.log"
        tail = log_path.read_text().splitlines()[-5:] if log_path.is_file() else []
        raise LogicError(f"the simulation of {names} left no results: " + " | ".join(tail))
    return read_results(results_path, xml_path, names)


def run_cases(params_path, workdir, names=CASES, log=None):
    """Run the named cases at the parameter set; returns {name: record}.

    log, when given, is called with one line per case.
    """
    params_path = Path(params_path).resolve()
    LoopParams.from_json(params_path)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise CaseError(f"unknown cases {unknown}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # the runner hands this process's sys.path to the simulator's Python
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    # the 65536-cycle retry is the longest case, so it goes alone
    groups = [[name for name in names if name == "no_band_slow"],
              [name for name in names if name != "no_band_slow"]]
    if not groups[0]:
        groups = [names[0::2], names[1::2]]
    groups = [group for group in groups if group]
    with ThreadPoolExecutor(PROCESSES) as pool:
        futures = [pool.submit(run_group, workdir, params_path, group, index)
                   for index, group in enumerate(groups)]
        results = {}
        for future in futures:
            results.update(future.result())

    if log is not None:
        for name in names:
            log(describe(results[name]))
    return {name: results[name] for name in names}


def describe(entry):
    verdict = "pass" if entry["passed"] else "MISS " + "; ".join(entry["misses"])
    figures = ", ".join(f"{key} {value}" for key, value in entry["figures"].items())
    return f"case {entry['name']}: {verdict}" + (f" ({figures})" if figures else "")
