import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model_agreement import sampled_header, size  # noqa: E402
from trim import BenchError  # noqa: E402

def test_lead_geometry_read_from_the_drawn_cell():
    assert size("integrator_iq.sp", "xrleadp") == "w=13.5u l=38.4u"
    with pytest.raises(BenchError):
        size("integrator_iq.sp", "xrleadz")


HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4 method=gear klu
"""


def test_sampled_header_turns_every_corner_into_its_mismatch_models():
    text = sampled_header(HEADER, 7)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 reltol=1e-4" in text
    assert sampled_header(sampled_header(HEADER, 7), 8).count("_mismatch") == 2
    with pytest.raises(BenchError):
        sampled_header(HEADER.replace("cornerMOSlv", "cornerMOShv"), 7)
