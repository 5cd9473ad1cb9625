#!/usr/bin/env python3
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "illtrim_cal" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
DESIGN_PATH = Path("ihp-sg13g2") / "illtrim_cal" / "base"

CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")

# OpenSTA reports a check with no path at all as about 1e30
NO_PATH = 1e29


class FlowError(Exception):
    pass


def read_slacks(text):
    slacks = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "slack":
            continue
        if len(fields) != 4 or fields[1] not in CHECKS or fields[2] not in CORNERS:
            raise FlowError(f"unreadable slack line: {line!r}")
        key = (fields[1], fields[2])
        if key in slacks:
            raise FlowError(f"{key[0]} slack at {key[1]} given twice")
        try:
            value = float(fields[3])
        except ValueError:
            raise FlowError(f"unreadable slack line: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise FlowError(f"no {key[0]} path was timed at {key[1]}")
        slacks[key] = value

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slacks


def read_antennas(text):
    counts = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "antenna":
            continue
        if len(fields) != 2 or not fields[1].isdigit():
            raise FlowError(f"unreadable antenna line: {line!r}")
        counts.append(int(fields[1]))
    if len(counts) != 1:
        raise FlowError(f"expected one antenna count, found {len(counts)}")
    return counts[0]


def count_route_violations(text):
    # Each violation of the detailed router's report is a type line, its sources and a box.
    violations = 0
    boxes = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            violations += 1
        elif line.startswith("bbox ="):
            boxes += 1
        elif not line.startswith("srcs:"):
            raise FlowError(f"unreadable routing report line: {line!r}")
    if boxes != violations:
        raise FlowError(f"routing report has {violations} violations but {boxes} boxes")
    return violations


def check_constraints(text):
    problems = [line.strip() for line in text.splitlines() if line.strip()]
    if problems:
        raise FlowError("constraints leave paths out: " + "; ".join(problems))


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def make(work, log, *arguments):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", "WORK_HOME=.", *arguments]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command)} failed (exit {result.returncode}), see {log}")
    return log.read_text()


def run(out):
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    make(work, out / "flow.log")
    sta_log = make(work, out / "sta.log", "run", f"RUN_SCRIPT={STA_SCRIPT}", "RUN_LOG_NAME_STEM=sta")

    reports = work / "reports" / DESIGN_PATH
    check_constraints(read_report(reports / "sta_check_setup.rpt"))
    slacks = read_slacks(sta_log)
    antennas = read_antennas(sta_log)
    routing = count_route_violations(read_report(reports / "5_route_drc.rpt"))
    return slacks, routing, antennas


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not folder:
        print("usage: run.py RUN_FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    out = Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        slacks, routing, antennas = run(out)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for (check, corner), value in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {value:.3f} ns")
    print(f"routing violations: {routing}")
    print(f"antenna violations: {antennas}")
    for check in CHECKS:
        for corner in CORNERS:
            print(f"slack_ns = {slacks[(check, corner)]:.4f}")
    print(f"drc_violations = {routing + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
