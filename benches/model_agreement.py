"""Block simulations for the Python model, the model itself, and the transistors' calibrated cutoff."""

import math
import os
import pathlib
import re
import sys

import numpy as np

from measure import MeasureError, f3db, read_bank, read_table, shape_db
from trim import BenchError, calibrate, response, run, start

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import illtrim  # noqa: E402
from model.__main__ import report  # noqa: E402
from model.filter import lead_split  # noqa: E402
from model.ota import Ota, fit, fit_noise, referred_to_input  # noqa: E402
from model.parameters import ParameterError, Parameters, load, save  # noqa: E402

MISMATCH_COPIES = 200
CODES = 64
NOISE_FREQUENCIES = (100e3, 1e6)
OFFSET_SEEDS = range(1, 11)


def mismatch_header(header):
    """The same corner's passives with the kit's mismatch models, for the sigma of R and C."""
    text, count = re.subn(r"^(\.lib\s+\S+cornerRES\.lib\s+res_[a-z]+)\s*$", r"\1_mismatch", header,
                          flags=re.IGNORECASE | re.MULTILINE)
    text, more = re.subn(r"^(\.lib\s+\S+cornerCAP\.lib\s+cap_[a-z]+)\s*$", r"\1_mismatch", text,
                         flags=re.IGNORECASE | re.MULTILINE)
    if count + more != 2 and "_mismatch" not in header:
        raise BenchError("header has no resistor and capacitor corner to turn into its mismatch models")
    return text


def size(cell, instance):
    """Geometry of one device as a cell file writes it, so the devices simulated are those drawn."""
    text = (ROOT / "cells" / cell).read_text()
    found = re.search(rf"^{instance}\s.*?\s((?:w|l|ng)=\S+(?:\s+(?:w|l|ng)=\S+)*)", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise BenchError(f"cells/{cell} has no device {instance}")
    return found.group(1)


def devices(decks, work):
    """Unit R, input R, feedback R and unit C, nominal and as many drawn copies, and the replica's
    forward switch."""
    unit, input_size, feedback_size = (size("filter_iq.sp", name) for name in ("xr2p", "xrinp", "xrfp"))
    cap = size("bank.sp", "xcf0")
    switch_size = size("replica.sp", "xmfp")
    lead = size("integrator_iq.sp", "xrleadp")
    lines = ["vhi hi 0 0.7", "vac ac 0 dc 0.65 ac 1"]
    copies = {"unit": unit, "input": input_size, "feedback": feedback_size, "lead": lead}
    for name, geometry in copies.items():
        for index in range(MISMATCH_COPIES):
            lines.append(f"x{name}{index} hi {name}{index} 0 rppd {geometry} b=0")
            lines.append(f"vs{name}{index} {name}{index} 0 0.6")
    for index in range(MISMATCH_COPIES):
        lines.append(f"xcap{index} ac cap{index} cap_cmim {cap}")
        lines.append(f"vscap{index} cap{index} 0 0")
    names = [f"i(vs{name}{index})" for name in copies for index in range(MISMATCH_COPIES)]
    caps = [f"imag(i(vscap{index}))" for index in range(MISMATCH_COPIES)]
    body = "\n".join(lines)
    deck = f"""model device copies
{mismatch_header(decks.header)}
{body}
.control
set num_threads=1
dc vhi 0.7 0.7 0.1
wrdata copies_r.txt {" ".join(names)}
ac lin 1 1meg 1meg
wrdata copies_c.txt {" ".join(caps)}
.endc
.end
"""
    run(work, "copies", deck)
    resistors = read_single(work / "copies_r.txt", len(names))
    currents = np.abs(read_single(work / "copies_c.txt", len(caps), frequency=True))
    drawn = {name: 0.1 / np.abs(resistors[index * MISMATCH_COPIES:(index + 1) * MISMATCH_COPIES])
             for index, name in enumerate(copies)}
    caps = currents / (2 * math.pi * 1e6)

    # nominal devices, and the forward switch with its n-well on vcm as the replica has it
    deck = f"""model nominal devices
{decks.header}
vhi hi 0 0.7
vac ac 0 dc 0.65 ac 1
vvcm vcm 0 0.65
vsw sw 0 0.655
xunit hi unit 0 rppd {unit} b=0
vsunit unit 0 0.6
xinput hi input 0 rppd {input_size} b=0
vsinput input 0 0.6
xfeedback hi feedback 0 rppd {feedback_size} b=0
vsfeedback feedback 0 0.6
xcap ac cap cap_cmim {cap}
vscap cap 0 0
xswitch sw 0 swd vcm sg13_lv_pmos {switch_size}
vsswitch swd 0 0.645
xlead hi lead 0 rppd {lead} b=0
vslead lead 0 0.6
.control
set num_threads=1
dc vhi 0.7 0.7 0.1
wrdata nominal_r.txt i(vsunit) i(vsinput) i(vsfeedback) i(vsswitch) i(vslead)
ac lin 1 1meg 1meg
wrdata nominal_c.txt imag(i(vscap))
.endc
.end
"""
    run(work, "nominal", deck)
    unit_i, input_i, feedback_i, switch_i, lead_i = read_single(work / "nominal_r.txt", 5)
    unit_c = abs(read_single(work / "nominal_c.txt", 1, frequency=True)[0]) / (2 * math.pi * 1e6)
    return {
        "r_unit": 0.1 / abs(unit_i), "r_unit_sigma": float(np.std(drawn["unit"], ddof=1)),
        "r_in": 0.1 / abs(input_i), "r_in_sigma": float(np.std(drawn["input"], ddof=1)),
        "r_feedback": 0.1 / abs(feedback_i), "r_feedback_sigma": float(np.std(drawn["feedback"], ddof=1)),
        "c_unit": unit_c, "c_unit_sigma": float(np.std(caps, ddof=1)),
        "r_switch": 0.01 / abs(switch_i),
        "r_lead": 0.1 / abs(lead_i), "r_lead_sigma": float(np.std(drawn["lead"], ddof=1)),
    }


def read_single(path, count, frequency=False):
    """Values of `count` vectors at a single sweep point."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.shape != (1, 2 * count) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected one row of {2 * count} values, found shape {data.shape}")
    return data[0, 1::2]


def bias(decks, work):
    """Current of one bias output into an OTA's input diode, which every OTA's mirrors scale."""
    deck = f"""model bias current
{decks.header}
{decks.project("benches/loads.sp")}
vdd vdd 0 {{vdd}}
xbias vdd 0 out ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 bias
vmeasure out load 0
xload load 0 bias_load
{chr(10).join(f"xl{index} ib{index} 0 bias_load" for index in range(1, 10))}
.nodeset v(xbias.ngate)=0.4 v(xbias.pgate)={{vdd-0.5}} v(xbias.sense)={{vdd}}
.control
set num_threads=1
op
let current = i(vmeasure)
echo "bias_current $&current"
.endc
.end
"""
    text = run(work, "bias", deck)
    found = re.findall(r"^bias_current (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or not float(found[0]) > 0:
        raise BenchError(f"bias: expected one positive current, found {found}")
    return float(found[0])


def node_frequencies():
    """The two frequencies of the bank deck's sweep, lowest and highest."""
    text = (ROOT / "benches" / "bank.sp").read_text()
    found = re.findall(r"^\s*ac\s+lin\s+\d+\s+(\S+)\s+(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"benches/bank.sp: expected one linear ac sweep, found {len(found)}")
    try:
        return tuple(float(value) for value in found[0])
    except ValueError as error:
        raise BenchError(f"benches/bank.sp: ac sweep reads {found[0]}") from error


def bank(decks, work, r_lead):
    """Feedback capacitance of the drawn sump/outn bank, the sump node's own capacitance and its part on
    the OTA's side of the phase lead at every code, from the bank testbench's own deck, so that the model
    and the bank rows read one measurement.

    With a phase lead the node's capacitance at the deck's two frequencies gives the split, and both
    capacitances are taken back to zero frequency, where the phase lead takes no share."""
    body = decks.project("benches/bank.sp").splitlines()[1:]
    run(work, "bank", "model bank capacitance\n" + decks.header + "\n" + "\n".join(body) + "\n")
    banks = read_bank(work / "bank.txt", CODES)
    feedback, node = banks["sump_outn"], banks["sump_node"]
    frequencies = node_frequencies()
    banks_f, nodes_f, gates_f = [], [], []
    for code in range(CODES):
        try:
            gate, bank_side = lead_split(node[code], banks["sump_node_hf"][code], *frequencies, r_lead)
        except ValueError as error:
            raise BenchError(f"code {code}: {error}") from error
        lag = 1 + (2 * math.pi * frequencies[0] * r_lead * bank_side) ** 2
        banks_f.append(float(feedback[code] * lag))
        nodes_f.append(float(gate + bank_side))
        gates_f.append(float(gate))
    return banks_f, nodes_f, gates_f


def quiet_feedback():
    """The noiseless resistor across each bank of the ota fixture's quiet integrator."""
    text = (ROOT / "benches" / "ota_fixture.sp").read_text()
    found = re.search(r"^\.subckt quiet\b.*?^rfp_i\s+sump_i\s+outn_i\s+(\d+)k\s+noisy=0\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not found:
        raise BenchError("benches/ota_fixture.sp has no noiseless feedback resistor in its quiet integrator")
    return float(found.group(1)) * 1e3


def ota(decks, work, bank_f, node_f):
    """A0, GBW, second pole or zero and noise density of the OTA in the ota testbench's own
    fixture, which takes its current from the bias cell as the filter does.

    The quiet integrator holds code 0, and its summing node carries its own capacitance besides the
    bank, so its noise gain rises above one from about 1 MHz. Its output noise is referred to the
    OTA's input through that loop before the fit."""
    deck = f"""model ota
{decks.header}
{decks.project("benches/loads.sp", "benches/ota_fixture.sp")}
vdd vdd 0 {{vdd}}
xmid vdd swing
xquiet vdd quiet
.control
set num_threads=1
ac dec 50 10 1e9
let mid = (v(xmid.outp_i) - v(xmid.outn_i)) / (v(xmid.sump_i) - v(xmid.sumn_i))
wrdata ota_gain.txt real(mid) imag(mid)
* ngspice runs a noise analysis only with its sparse solver, not with klu
option sparse
noise v(xquiet.outp_i, xquiet.outn_i) v.xquiet.vcmsrc dec 20 1e4 1e8
setplot noise1
wrdata ota_noise.txt onoise_spectrum
.endc
.end
"""
    run(work, "ota", deck)
    gain = read_table(work / "ota_gain.txt", ["re", "im"])
    noise = read_table(work / "ota_noise.txt", ["onoise"])
    a0, gbw, second, zero = fit(gain["x"], gain["re"] + 1j * gain["im"])
    fitted = Ota(a0, gbw, second, 0.0, zero_hz=zero)
    conductance = 1 / quiet_feedback()
    densities = []
    for f in NOISE_FREQUENCIES:
        s = 2j * math.pi * f
        feedback = (conductance + s * bank_f[0]) / (conductance + s * node_f[0])
        output = float(np.interp(math.log10(f), np.log10(noise["x"]), noise["onoise"]))
        densities.append(referred_to_input(output, fitted.gain(s), feedback))
    white, corner = fit_noise(NOISE_FREQUENCIES[0], densities[0], NOISE_FREQUENCIES[1], densities[1])
    return {"ota_a0": a0, "ota_gbw_hz": float(gbw), "ota_second_pole_hz": float(second), "ota_zero_hz": float(zero),
            "ota_noise_white": white, "ota_flicker_corner_hz": corner}


def sampled_header(header, seed):
    """The same corner with every device's mismatch models, drawn from `seed`."""
    text = re.sub(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+[a-z]+_[a-z]+)\s*$", r"\1_mismatch", header,
                  flags=re.IGNORECASE | re.MULTILINE)
    if not re.search(r"^\.lib\s+\S+cornerMOSlv\.lib\s+\w+_mismatch\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError("header has no low-voltage MOS corner to turn into its mismatch models")
    text, count = re.subn(r"^(\.options?\s.*?)\bseed=\S+", rf"\g<1>seed={seed}", text, flags=re.IGNORECASE | re.MULTILINE)
    return text if count else f"{text}\n.option seed={seed}"


def ota_offset(decks, work):
    """Sigma of the OTA's input offset over mismatch seeds, both halves of the ota fixture's quiet
    integrator, whose output follows the offset at dc."""
    offsets = []
    for seed in OFFSET_SEEDS:
        deck = f"""model ota offset, seed {seed}
{sampled_header(decks.header, seed)}
{decks.project("benches/loads.sp", "benches/ota_fixture.sp")}
vdd vdd 0 {{vdd}}
xquiet vdd quiet
.control
set num_threads=1
op
let offset_i = v(xquiet.outp_i) - v(xquiet.outn_i)
let offset_q = v(xquiet.outp_q) - v(xquiet.outn_q)
echo "ota_offset $&offset_i $&offset_q"
.endc
.end
"""
        text = run(work, f"ota_offset_{seed}", deck)
        found = re.findall(r"^ota_offset (\S+) (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"ota offset, seed {seed}: expected one line of two offsets, found {len(found)}")
        offsets += [float(value) for value in found[0]]
    if not all(math.isfinite(value) and abs(value) < 0.05 for value in offsets) or len(set(offsets)) < 2:
        raise BenchError(f"ota offsets {offsets} are not those of mismatch draws")
    return float(np.std(offsets, ddof=1))


def comparator(decks, work):
    """Offset of the comparator testbench's bisection, referred to the differential ramp."""
    body = decks.project("benches/comparator.sp").splitlines()[1:]
    body = [line for line in body if not re.match(r"\s*\.include\s+\$PDK_ROOT", line, re.IGNORECASE)]
    text = run(work, "comparator", "model comparator offset\n" + decks.header + "\n" + "\n".join(body) + "\n")
    found = re.findall(r"^offset_mv\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"comparator: expected one offset_mv line, found {len(found)}")
    return float(found[0]) * 1e-3


def main():
    decks, work, vdd = start(sys.argv[1:])

    # block simulations
    values = {"corner": os.environ.get("SIGNOFF_CORNER", "unnamed"), "temperature_c": float(os.environ["SIGNOFF_TEMP"]),
              "vdd": vdd}
    values.update(devices(decks, work))
    current = bias(decks, work)
    values["bias_current_a"] = current
    values["bank_f"], values["bank_node_f"], values["bank_gate_f"] = bank(decks, work, values["r_lead"])
    values.update(ota(decks, work, values["bank_f"], values["bank_node_f"]))
    values["ota_offset_sigma_v"] = ota_offset(decks, work)
    values["comparator_offset_v"] = comparator(decks, work)
    save(Parameters(**values), work / "parameters.json")
    print(f"bias_current_ua = {current * 1e6:.6g}")
    print(f"ota_gbw_mhz = {values['ota_gbw_hz'] / 1e6:.6g}")
    print(f"ota second pole {values['ota_second_pole_hz'] / 1e6:.6g} MHz, zero {values['ota_zero_hz'] / 1e6:.6g} MHz")
    print(f"ota offset sigma {values['ota_offset_sigma_v'] * 1e3:.3g} mV over seeds {OFFSET_SEEDS[0]} to {OFFSET_SEEDS[-1]}")
    gate = np.array(values["bank_gate_f"])
    side = np.array(values["bank_node_f"]) - np.array(values["bank_f"]) - gate
    print(f"lead {values['r_lead']:.6g} ohm, sigma {values['r_lead_sigma']:.3g} ohm")
    print(f"summing node on the ota's side of the phase lead: {gate.min() * 1e12:.3f} to {gate.max() * 1e12:.3f} pF, "
          f"on the bank's side beyond the bank: {side.min() * 1e12:.3f} to {side.max() * 1e12:.3f} pF")
    banks = read_bank(work / "bank.txt", CODES)
    fall = banks["sump_node"] - banks["sump_node_hf"]
    low, high = node_frequencies()
    print(f"summing node's fall from {low / 1e6:g} to {high / 1e6:g} MHz: "
          f"{fall.min() * 1e15:.1f} to {fall.max() * 1e15:.1f} fF")
    for code in (7, 15, 31, 47):
        step = (values["bank_f"][code + 1] - values["bank_f"][code]) / values["c_unit"]
        print(f"bank step from code {code} to {code + 1}: {step:.2f} units")
    extra = np.array(values["bank_node_f"]) - np.array(values["bank_f"])
    print(f"summing node beyond the bank: {extra.min() * 1e12:.3f} to {extra.max() * 1e12:.3f} pF")

    # the model, read back from the file it runs on
    parameters = load(work / "parameters.json")
    code, model_hz, rejection, lines = report(parameters)
    print("\n".join(lines))
    np.savetxt(work / "image_rejection.txt", rejection, fmt="%.4f", header="model image rejection at 1.75 MHz, dB")

    # transistors: the same calibration as trim, then the response at the code found
    transistor_code = calibrate(decks, work, vdd)
    print(f"code = {transistor_code}")
    freq, h_ii, _ = response(decks, work, transistor_code, vdd, "i")
    freq_q, _, h_qq = response(decks, work, transistor_code, vdd, "q")
    if not np.array_equal(freq, freq_q):
        raise BenchError("the two AC sweeps differ")
    at_code = illtrim.f3db(illtrim.channel(parameters, transistor_code))
    print(f"model_f3db_at_transistor_code_mhz = {at_code / 1e6:.6g}")
    for h in (h_ii, h_qq):
        measured = f3db(freq, h)
        error = (model_hz - measured) / measured * 100
        print(f"f3db_mhz = {measured / 1e6:.6g}")
        print(f"shape_db = {shape_db(freq, h):.4g}")
        print(f"cutoff_error_signed_pct = {error:.4g}")
        print(f"cutoff_error_pct = {abs(error):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, ParameterError, OSError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
