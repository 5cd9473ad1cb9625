import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from trim import BenchError, read_operating_point, without_mismatch  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"

HEADER = """.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=9 reltol=1e-4
"""


def test_mismatch_sections_are_left_out():
    assert without_mismatch(HEADER).splitlines()[:3] == [
        ".lib /kit/cornerMOSlv.lib mos_tt", ".lib /kit/cornerRES.lib res_typ", ".lib /kit/cornerDIO.lib dio_tt"]


def test_header_without_mismatch_fails():
    with pytest.raises(BenchError):
        without_mismatch(".lib /kit/cornerMOSlv.lib mos_tt\n")


def test_divider_operating_point():
    # 1.2 V over 1 kohm into 3 kohm parallel with 2 kohm, whose inner node halves it
    voltages = read_operating_point(CASES / "operating_point.txt")
    assert voltages == pytest.approx({"top": 1.2, "mid": 1.2 * 1.2 / 2.2, "x1.inner": 0.6 * 1.2 / 2.2}, rel=1e-12)


def test_branch_currents_are_not_nodes():
    assert "i(v1)" not in read_operating_point(CASES / "operating_point.txt")


@pytest.mark.parametrize("name", ["operating_point_garbled.txt", "missing.txt"])
def test_garbled_or_missing_operating_point_fails(name):
    with pytest.raises(BenchError):
        read_operating_point(CASES / name)


def test_short_operating_point_fails(tmp_path):
    lines = (CASES / "operating_point.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BenchError):
        read_operating_point(tmp_path / "short.txt")
