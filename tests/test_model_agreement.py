import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model_agreement import lead_size, sampled_header  # noqa: E402
from trim import BenchError  # noqa: E402

LEAD = """.subckt integrator vdd vss ibias vcm sump sumn drivep driven outp outn rst b0 b1 b2 b3 b4 b5
xrzp sump platesp vss rppd w=16u l=38.4u b=0 ; a phase lead
xrzn sumn platesn vss rppd w=16u l=38.4u b=0
xbankp platesp outn b0 b1 b2 b3 b4 b5 vdd vss bank
xbankn platesn outp b0 b1 b2 b3 b4 b5 vdd vss bank
.ends
"""


def test_drawn_cell_lead_geometry():
    assert lead_size((ROOT / "cells" / "integrator_iq.sp").read_text()) == "w=13.5u l=38.4u"


def test_lead_geometry_read_from_the_cell():
    assert lead_size(LEAD) == "w=16u l=38.4u"
    assert lead_size(LEAD.replace("xrzp sump platesp", "xrzp platesp sump")) == "w=16u l=38.4u"


@pytest.mark.parametrize("text", [
    LEAD.replace("xrzp sump platesp vss rppd", "xrzp sump platesp vss rhigh"),
    LEAD.replace("xrzp sump platesp", "xrzp sumn platesp"),
    LEAD.replace(".subckt integrator ", ".subckt other "),
    LEAD.replace("xbankp platesp outn", "xbankp platesp outp"),
])
def test_a_bank_off_sump_without_its_lead_fails(text):
    with pytest.raises(BenchError):
        lead_size(text)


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
