import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import extracted_netlist  # noqa: E402
from extracted_netlist import NetlistError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def merged_case():
    lines, fingers, instances, _ = extracted_netlist.process((CASES / "fingers.spice").read_text().splitlines())
    return lines, fingers, instances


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
    with pytest.raises(NetlistError):
        extracted_netlist.process(text.splitlines())


def test_an_unreadable_size_fails():
    text = (CASES / "fingers.spice").read_text().replace("as=0.5p", "as=half")
    with pytest.raises(NetlistError):
        extracted_netlist.process(text.splitlines())


def folded_case(text=None):
    text = text or (CASES / "resistor_bodies.spice").read_text()
    lines, _, _, bodies = extracted_netlist.process(text.splitlines())
    return lines, bodies


def capacitors(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("C"):
            pair = tuple(sorted(words[1:3]))
            found[pair] = found.get(pair, 0.0) + float(words[3])
    return found


def test_each_body_goes_half_to_each_end_of_its_own_segment():
    lines, bodies = folded_case()
    assert bodies == 2
    assert not any(line.startswith("Rfloat") for line in lines)
    found = capacitors(lines)
    assert not any(net in ("b1", "b2") for pair in found for net in pair)
    # b2 couples to both ends of X1 as well, so it is X1's body only once b1 has claimed X1
    expected = {("a", "j"): 70e-18, ("a", "c"): 30e-18, ("c", "j"): 65e-18, ("a", "out"): 10e-18,
                ("j", "out"): 10e-18, ("a", "vss"): 2.5e-15, ("j", "vss"): 1e-15, ("c", "vss"): 0.5e-15}
    assert found.keys() == expected.keys()
    for pair, farads in expected.items():
        assert found[pair] == pytest.approx(farads), pair


def test_a_body_that_fits_two_segments_alike_fails():
    text = (CASES / "resistor_bodies.spice").read_text().replace("Rfloat0", "Cw10 b1 c 1e-17\nRfloat0")
    with pytest.raises(NetlistError, match="alike"):
        folded_case(text)


def test_a_floating_net_beside_no_resistor_fails():
    text = (CASES / "resistor_bodies.spice").read_text().replace("Rfloat0", "Cw10 stray vss 1e-15\nRfloat2 stray 0 1e15\nRfloat0")
    with pytest.raises(NetlistError, match="stray"):
        folded_case(text)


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
