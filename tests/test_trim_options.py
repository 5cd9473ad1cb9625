import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from trim import BenchError, arguments  # noqa: E402

CELLS = ["integrator_iq", "ota", "cmfb", "bank", "bias", "comparator"]


def test_cells_alone_calibrate():
    assert arguments(CELLS) == (None, CELLS)


@pytest.mark.parametrize("code", [0, 15, 63])
def test_code_ahead_of_the_cells_is_forced(code):
    assert arguments(["--code", str(code)] + CELLS) == (code, CELLS)


@pytest.mark.parametrize("argv", [
    ["--code", "64"] + CELLS,
    ["--code", "-1"] + CELLS,
    ["--code", "7.0"] + CELLS,
    ["--code", "x"] + CELLS,
    ["--code"],
    ["--code=7"] + CELLS,
    CELLS + ["--code", "7"],
    ["--code", "7", "--code", "8"] + CELLS,
])
def test_bad_code_fails(argv):
    with pytest.raises(BenchError):
        arguments(argv)
