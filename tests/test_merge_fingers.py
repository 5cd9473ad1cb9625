import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def merged_case():
    return merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines())


def instance(lines, name):
    words = next(line for line in lines if line.startswith(name + " ")).split()
    return words[1:6], dict(word.split("=", 1) for word in words[6:])


def test_parallel_fingers_become_m_copies_with_mean_junctions():
    lines, fingers, instances = merged_case()
    assert (fingers, instances) == (5, 2)
    nets, params = instance(lines, "X0")
    assert nets == ["out", "g", "vdd", "vdd", "sg13_lv_pmos"]
    assert params["m"] == "4" and params["w"] == "12u" and params["l"] == "0.3u"
    # X0 and X2 are written with their source on out, X1 and X3 with their drain on out: the
    # merged instance's drain (out) takes X0's and X2's as and X1's and X3's ad
    assert float(params["ad"][:-1]) == pytest.approx((2.28 + 1.2 + 2.28 + 2.28) / 4)
    assert float(params["as"][:-1]) == pytest.approx((2.28 + 2.28 + 1.2 + 2.28) / 4)
    assert float(params["pd"][:-1]) == pytest.approx((12.38 + 6.2 + 12.38 + 12.38) / 4)
    assert float(params["ps"][:-1]) == pytest.approx((12.38 + 12.38 + 6.2 + 12.38) / 4)
    assert params["pre_layout"] == "0"


def test_other_lines_are_kept_in_place():
    lines, _, _ = merged_case()
    assert "X5 out n1 cap_cmim l=4.81u w=4.81u" in lines
    assert "Cw0 out n1 1.5e-15" in lines
    assert lines[-1] == ".ends pair"


def test_a_parameter_that_the_merge_would_drop_fails():
    text = (CASES / "fingers.spice").read_text().replace("X4 n1 g vdd vdd sg13_lv_pmos", "X4 n1 g vdd vdd sg13_lv_pmos sa=1u")
    with pytest.raises(MergeError):
        merge_fingers.merge(text.splitlines())


def test_an_unreadable_size_fails():
    text = (CASES / "fingers.spice").read_text().replace("as=0.5p", "as=half")
    with pytest.raises(MergeError):
        merge_fingers.merge(text.splitlines())


def drain_capacitance(tmp_path, body, tag):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the path")
    osdi = pathlib.Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = pathlib.Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models"
    (tmp_path / ".spiceinit").write_text(
        "".join(f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    deck = f"""drain capacitance of {tag}
.lib {models / 'cornerMOSlv.lib'} mos_tt
.lib {models / 'cornerCAP.lib'} cap_typ
{body}
vdd vdd 0 1.2
vg g 0 0.6
vd out 0 dc 0.65 ac 1
vn n1 0 0.6
xdut vdd g out n1 pair
.control
ac lin 1 1e8 1e8
let c = -imag(i(vd)) / (2 * pi * 1e8)
print c
.endc
.end
"""
    (tmp_path / f"{tag}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    for line in result.stdout.splitlines():
        if line.strip().startswith("c ="):
            return float(line.split("=")[1])
    pytest.fail(f"ngspice printed no capacitance for {tag}: {result.stdout[-500:]} {result.stderr[-500:]}")


def test_merged_device_has_the_fingers_capacitance_in_ngspice(tmp_path):
    fingers = (CASES / "fingers.spice").read_text()
    merged = "\n".join(merged_case()[0])
    c_fingers = drain_capacitance(tmp_path, fingers, "fingers")
    c_merged = drain_capacitance(tmp_path, merged, "merged")
    assert c_fingers > 20e-15
    assert c_merged == pytest.approx(c_fingers, rel=1e-3)
