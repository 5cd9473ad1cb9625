"""Self-checking testbench and reset test of illtrim_cal in Icarus, against the calibration model."""

import os
import pathlib
import re
import struct
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import calibration  # noqa: E402

RTL = ROOT / "rtl" / "illtrim_cal.sv"
TESTBENCH = ROOT / "benches" / "logic" / "illtrim_cal_tb.sv"
RESET_TEST = ROOT / "benches" / "logic" / "illtrim_cal_reset_tb.sv"

V_REF = calibration.V_REF
PERIOD = 1 / calibration.CLOCK_HZ
R_NOMINAL = calibration.R_NOMINAL
UNIT_C_NOMINAL = calibration.UNIT_C_NOMINAL
RESET_CYCLES = 8
RELEASE_CYCLES = 16

# comparator kinds, numbered as in the testbench
MODEL, UNKNOWN, STUCK_LOW, STUCK_HIGH = range(4)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    kind: int
    r: float
    unit_c: float
    offset: float = 0.0
    cut: int = 0
    before: tuple = None

    @property
    def code(self):
        return expected_code(self.kind, self.r, self.unit_c, self.offset)


def threshold(offset):
    return calibration.THRESHOLD_RATIO * V_REF + offset


def expected_code(kind, r, unit_c, offset=0.0):
    if kind == MODEL:
        return calibration.found_code(r, unit_c, period=PERIOD, k=calibration.THRESHOLD_RATIO, offset=offset,
                                      v_ref=V_REF)
    # only a clean 1 keeps a bit, so an unknown comparator decides as one stuck at 0
    return calibration.search(lambda trial: kind == STUCK_HIGH)[0]


def keeps(case, code):
    capacitance = calibration.bank_capacitance(code, case.unit_c)
    return calibration.ramp(V_REF, PERIOD, case.r, capacitance) > threshold(case.offset)


def cases():
    listed = []

    # RC through the bank's range and past both ends
    for scale in np.geomspace(0.55, 3.0, 200):
        listed.append(Case(MODEL, R_NOMINAL * float(scale), UNIT_C_NOMINAL))
    for offset in (-0.02, -0.003, 0.003, 0.02):
        for scale in np.geomspace(0.6, 1.8, 40):
            listed.append(Case(MODEL, R_NOMINAL, UNIT_C_NOMINAL * float(scale), offset))

    # comparator unknown or stuck
    for kind in (UNKNOWN, STUCK_LOW, STUCK_HIGH):
        listed.append(Case(kind, R_NOMINAL, UNIT_C_NOMINAL))

    # reset in mid-search
    # The cuts fall in the synchroniser, the wait, the first trial's phases, later decisions
    # (cycles 73 + 7n) and the load cycle. The restart takes another RC, so that a search that
    # resumed instead of restarting ends on the wrong code.
    short = (R_NOMINAL * 0.78, UNIT_C_NOMINAL, 0.0)
    long = (R_NOMINAL * 1.3, UNIT_C_NOMINAL, 0.0)
    for number, cut in enumerate((1, 2, 40, 66, 67, 70, 72, 73, 80, 94, 101, 107, 108)):
        before, after = (short, long) if number % 2 == 0 else (long, short)
        listed.append(Case(MODEL, *after, cut=cut, before=before))
    return listed


def check_sweep(listed):
    swept = [case for case in listed if case.kind == MODEL]
    missing = sorted(set(range(calibration.CODES)) - {case.code for case in swept})
    if missing:
        raise BenchError(f"no case ends on code {', '.join(map(str, missing))}")
    if not any(not keeps(case, 0) for case in swept):
        raise BenchError("no case has RC beyond code 0")
    if not any(keeps(case, calibration.CODES - 1) for case in swept):
        raise BenchError("no case has RC beyond code 63")


def real_bits(value):
    return struct.pack(">d", value).hex()


def write_vectors(path, listed):
    """Model constants on the first line, then one case a line, reals as their IEEE 754 bits."""
    constants = [real_bits(V_REF), real_bits(PERIOD), real_bits(calibration.THRESHOLD_RATIO),
                 f"{calibration.FIXED_UNITS:x}"]
    lines = [" ".join(constants)]
    for case in listed:
        after = (case.r, case.unit_c, case.offset)
        before = case.before or after
        fields = [f"{case.kind:x}", f"{case.cut:x}", *map(real_bits, before), *map(real_bits, after),
                  f"{case.code:x}"]
        lines.append(" ".join(fields))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def run(command, work, log):
    with open(work / log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, see {work / log}")


def read_summary(path, ran, counted, marker):
    """Counts from the testbench's last line, which must agree with its own report lines."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    lines = [line.strip() for line in lines if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty log")
    match = re.fullmatch(rf"summary: (\d+) {ran}, (\d+) {counted}", lines[-1])
    if not match:
        raise BenchError(f"{path}: last line is not the summary: {lines[-1]!r}")
    total, found = map(int, match.groups())
    reported = sum(line.startswith(marker) for line in lines)
    if reported != found:
        raise BenchError(f"{path}: summary gives {found} {counted}, the log reports {reported}")
    return total, found


def bench_counts(path):
    return read_summary(path, "cases", "failures", "FAIL ")


def reset_counts(path):
    return read_summary(path, "checks", "unknown output bits", "UNKNOWN ")


def echo_reports(path, marker, limit=20):
    reports = [line for line in pathlib.Path(path).read_text().splitlines() if line.startswith(marker)]
    for line in reports[:limit]:
        print(line, file=sys.stderr)
    if len(reports) > limit:
        print(f"... {len(reports) - limit} more in {path}", file=sys.stderr)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])

    listed = cases()
    check_sweep(listed)
    write_vectors(work / "logic_vectors.hex", listed)

    run(["iverilog", "-g2012", "-s", "illtrim_cal_tb", "-o", "logic_tb.vvp", str(RTL), str(TESTBENCH)],
        work, "logic_tb_compile.log")
    run(["vvp", "-n", "logic_tb.vvp", "+vectors=logic_vectors.hex"], work, "logic_tb.log")
    ran, failures = bench_counts(work / "logic_tb.log")
    if ran != len(listed):
        raise BenchError(f"{ran} of the {len(listed)} cases written ran")

    run(["iverilog", "-g2012", "-s", "illtrim_cal_reset_tb", "-o", "logic_reset.vvp", str(RTL), str(RESET_TEST)],
        work, "logic_reset_compile.log")
    run(["vvp", "-n", "logic_reset.vvp", f"+reset_cycles={RESET_CYCLES}", f"+release_cycles={RELEASE_CYCLES}"],
        work, "logic_reset.log")
    checks, unknown = reset_counts(work / "logic_reset.log")
    if checks != 1 + 2 * RESET_CYCLES + 2 * RELEASE_CYCLES:
        raise BenchError(f"the reset test made {checks} checks, not {1 + 2 * RESET_CYCLES + 2 * RELEASE_CYCLES}")

    echo_reports(work / "logic_tb.log", "FAIL ")
    echo_reports(work / "logic_reset.log", "UNKNOWN ")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as error:
        print(f"logic failed: {error}", file=sys.stderr)
        sys.exit(1)
