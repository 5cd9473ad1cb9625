import pathlib
import struct
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import BenchError, Case  # noqa: E402

CASES = ROOT / "tests" / "cases"


def real(word):
    return struct.unpack(">d", bytes.fromhex(word))[0]


# expected codes

def test_nominal_rc_gives_code_40():
    # 73.2 units of 35.4 fF meet k * V_ref, and 33 of them are the fixed part
    assert logic.expected_code(logic.MODEL, 5e3, 35.4e-15) == 40


def test_rc_beyond_the_bank_gives_the_end_codes():
    assert logic.expected_code(logic.MODEL, 15e3, 35.4e-15) == 0
    assert logic.expected_code(logic.MODEL, 2.5e3, 35.4e-15) == 63


def test_offset_above_the_threshold_lowers_the_code():
    assert logic.expected_code(logic.MODEL, 5e3, 35.4e-15, 0.02) == 38
    assert logic.expected_code(logic.MODEL, 5e3, 35.4e-15, -0.02) == 42


def test_unknown_and_stuck_comparator_codes():
    codes = [logic.expected_code(kind, 5e3, 35.4e-15) for kind in (logic.UNKNOWN, logic.STUCK_LOW, logic.STUCK_HIGH)]
    assert codes == [0, 0, 63]


def test_sweep_reaches_every_code_and_passes_both_ends():
    logic.check_sweep(logic.cases())


def test_sweep_inside_the_bank_fails():
    with pytest.raises(BenchError):
        logic.check_sweep([Case(logic.MODEL, 5e3 * scale, 35.4e-15) for scale in (0.9, 1.0, 1.1)])


# vector file

def test_vectors_hold_exact_reals_and_codes(tmp_path):
    path = tmp_path / "vectors.hex"
    logic.write_vectors(path, [Case(logic.MODEL, 5e3, 35.4e-15, -0.003, cut=73, before=(3.9e3, 35.4e-15, 0.0))])
    header, line = path.read_text().splitlines()
    assert [real(word) for word in header.split()[:3]] == [0.7, 1 / 27e6, 40 / 42]
    assert int(header.split()[3], 16) == 33
    fields = line.split()
    assert [int(fields[0], 16), int(fields[1], 16)] == [logic.MODEL, 73]
    assert [real(word) for word in fields[2:8]] == [3.9e3, 35.4e-15, 0.0, 5e3, 35.4e-15, -0.003]
    assert int(fields[8], 16) == logic.expected_code(logic.MODEL, 5e3, 35.4e-15, -0.003)


# testbench logs

def test_known_logs_give_their_counts():
    assert logic.bench_counts(CASES / "logic_bench_log.txt") == (336, 2)
    assert logic.reset_counts(CASES / "logic_reset_log.txt") == (49, 1)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.bench_counts(tmp_path / "absent.log")
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(BenchError):
        logic.reset_counts(tmp_path / "empty.log")


def test_garbled_log_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.bench_counts(CASES / "logic_bench_log_garbled.txt")

    # cut short before the summary
    lines = (CASES / "logic_bench_log.txt").read_text().splitlines()
    (tmp_path / "cut.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BenchError):
        logic.bench_counts(tmp_path / "cut.log")

    # a summary that disagrees with the reported failures
    (tmp_path / "short.log").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(BenchError):
        logic.bench_counts(tmp_path / "short.log")
