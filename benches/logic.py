#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tb/sar_tb.sv", "tb/analog_model.sv", "rtl/sar.sv"]
FIGURES = ["failures", "reset_unknowns", "cases", "misses"]
FINISHED = re.compile(r"^sar_tb finished after (\d+) cycles$")
FIGURE = re.compile(r"^([a-z_]+) = (.*)$")
LISTED = ("miss ", "FAIL ", "UNKNOWN ", "env ")


class BenchError(Exception):
    pass


def parse(text):
    lines = [line.strip() for line in text.splitlines()]
    if any("time-out" in line for line in lines):
        raise BenchError("the bench ran out of cycles")
    if sum(bool(FINISHED.match(line)) for line in lines) != 1:
        raise BenchError("the bench did not print its end exactly once")

    values = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in values:
            raise BenchError(f"{match[1]} printed twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise BenchError(f"{match[1]} = {match[2]!r} is not a count")
        values[match[1]] = int(match[2])

    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    if values["cases"] == 0:
        raise BenchError("the bench ran no case")
    if values["misses"] > values["failures"]:
        raise BenchError("more missed cases than failed checks")
    return values


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run(work):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "sar_tb.vvp"

    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", "sar_tb", "-o", str(image)]
        + [str(ROOT / source) for source in SOURCES],
        capture_output=True, text=True)
    (work / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)

    # no wall-clock limit: the bench stops itself after a fixed number of cycles
    bench = subprocess.run([vvp, "-n", str(image)], cwd=work, capture_output=True, text=True)
    log = bench.stdout + bench.stderr
    (work / "logic.log").write_text(log)
    if bench.returncode != 0:
        raise BenchError(f"vvp exited with {bench.returncode}:\n" + log[-2000:])
    return log


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args(argv)
    try:
        log = run(args.work)
        values = parse(log)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # misses are printed and judged as figures, so a bench that finds them still exits 0
    for line in log.splitlines():
        if line.startswith(LISTED):
            print(line)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
