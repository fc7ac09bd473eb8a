#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "sar" / "base"

ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
MAKE_VARIABLE = re.compile(r"^(\w+): (.*)$", re.MULTILINE)


class FlowError(Exception):
    pass


def route_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")
    total = 0
    for key in ROUTE_COUNTS:
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise FlowError(f"route metrics: {key} is missing or not a count ({value!r})")
        total += value
    return total


def corner_slacks(report):
    found = {}
    for kind, text in SLACK_LINE.findall(report):
        if kind in found:
            raise FlowError(f"report gives the worst {kind} slack twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {text!r}") from None
        # OpenSTA prints INF where no path is constrained
        if not math.isfinite(value):
            raise FlowError(f"worst {kind} slack is {text}: no constrained path")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"report has no worst {kind} slack")
    return found["max"], found["min"]


def worst_slacks(reports):
    if not reports:
        raise FlowError("no corner was timed")
    slacks = [corner_slacks(report) for report in reports.values()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def make_variables(text, names):
    values = dict(MAKE_VARIABLE.findall(text))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"flow configuration lacks {', '.join(missing)}")
    return {name: values[name].strip() for name in names}


def run(command, log, env):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:2]))} failed (exit {result.returncode}), see {log}")
    return log.read_text()


def require(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def main():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    for tool in ("make", "yosys", "openroad", "sta"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    env = dict(os.environ, TMPDIR="/tmp")
    orfs = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={WORK}", "NUM_CORES=2"]
    start = time.monotonic()

    # synthesis to detailed route
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(orfs + ["route"], WORK / "make.log", env)
    results = WORK / "results" / STAGE
    violations = route_violations(require(WORK / "logs" / STAGE / "5_2_route.json").read_text())

    # parasitics and netlist of the routed block
    names = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES")
    settings = make_variables(
        run(orfs + [f"print-{name}" for name in names], WORK / "settings.log", env), names)
    timing = WORK / "timing"
    timing.mkdir()
    env.update(ROUTED_ODB=str(require(results / "5_route.odb")), RCX_RULES=settings["RCX_RULES"],
               SPEF_FILE=str(timing / "sar.spef"), NETLIST_FILE=str(timing / "sar.v"),
               SDC_FILE=str(FLOW / "sar.sdc"))
    run(["openroad", "-no_init", "-exit", FLOW / "extract.tcl"], timing / "extract.log", env)

    # one corner at a time
    reports = {}
    for corner in ("slow", "fast"):
        liberty = settings[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner} corner needs exactly one Liberty file, has {liberty}")
        env["LIBERTY_FILE"] = liberty[0]
        reports[corner] = run(["sta", "-no_init", "-exit", FLOW / "sta.tcl"],
                              timing / f"{corner}.rpt", env)
    setup, hold = worst_slacks(reports)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow run in {WORK}: {time.monotonic() - start:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
