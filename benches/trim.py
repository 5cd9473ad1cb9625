"""Calibrate on the replica path, then take the filter's response and noise at the code found."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from measure import MeasureError, f3db, gain_db, image_rejection_db, input_noise_uvrms, read_table, value_at

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
IMAGE_FREQUENCY = 1.75e6
CAL_STOP = 5.3e-6


class BenchError(RuntimeError):
    pass


def expand(path, seen=None):
    """A project netlist with its $ROOT includes written out in place."""
    seen = set() if seen is None else seen
    path = pathlib.Path(str(path).replace("$ROOT", str(ROOT)))
    if path in seen:
        return ""
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and "$ROOT" in match.group(1):
            lines.append(expand(match.group(1), seen))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def header():
    return "\n".join([
        pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        f".include {STDCELLS}",
    ])


def run(work, name, deck):
    (work / f"{name}.sp").write_text(deck)
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*(Error|Fatal)|simulation interrupted|aborted",
                                           text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    return text


BIAS_LOADS = "\n".join(f"xl{n} ib{n} 0 bias_load" for n in range(6))


def calibrate(work, vdd):
    deck = f"""trim calibration on the replica path
{header()}
{expand(ROOT / "cells/illtrim.sp")}
{expand(ROOT / "benches/cosim/illtrim_cal.sp")}
{expand(ROOT / "benches/power_up.sp")}
{expand(ROOT / "benches/loads.sp")}
xcal vdd 0 vcm refp refn clk rst_n done c0 c1 c2 c3 c4 c5 ib0 ib1 ib2 ib3 ib4 ib5 tuning
{BIAS_LOADS}
.control
set num_threads=1
save v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
tran 1n {CAL_STOP}
wrdata calibration.txt v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
.endc
.end
"""
    run(work, "calibration", deck)
    table = read_table(work / "calibration.txt", ["done", "c0", "c1", "c2", "c3", "c4", "c5"])
    if table["x"][-1] < CAL_STOP * (1 - 1e-6):
        raise BenchError("calibration transient stopped early")
    if table["done"][-1] < vdd / 2:
        raise BenchError("calibration never raised done")
    return sum(1 << bit for bit in range(6) if table[f"c{bit}"][-1] > vdd / 2)


def filter_deck(title, code, vdd, control):
    bits = "\n".join(f"vb{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6))
    return f"""{title}
{header()}
{expand(ROOT / "cells/filter_iq.sp")}
{expand(ROOT / "benches/loads.sp")}
vdd vdd 0 {vdd}
vvcm vcm_src 0 0.65
rvcm vcm_src vcm 50
xbias vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 bias_four_spare
{bits}
vip_i ip_i 0 dc 0.65 ac 0.5
vin_i in_i 0 dc 0.65 ac 0.5 180
vip_q ip_q 0 dc 0.65 ac 0.5
vin_q in_q 0 dc 0.65 ac 0.5 180
rsp_i ip_i inp_i 50
rsn_i in_i inn_i 50
rsp_q ip_q inp_q 50
rsn_q in_q inn_q 50
xfilt vdd 0 vcm inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q ib0 ib1 ib2 ib3 ib4 ib5
+ b0 b1 b2 b3 b4 b5 filter_iq
xload_i outp_i outn_i 0 adc_load
xload_q outp_q outn_q 0 adc_load
.control
set num_threads=1
{control}
.endc
.end
"""


def response(work, code, vdd):
    control = """ac dec 100 10k 1g
let h_i = v(outp_i) - v(outn_i)
let h_q = v(outp_q) - v(outn_q)
wrdata response.txt real(h_i) imag(h_i) real(h_q) imag(h_q)"""
    run(work, "response", filter_deck("trim response of both channels", code, vdd, control))
    table = read_table(work / "response.txt", ["ri", "ii", "rq", "iq"])
    return table["x"], table["ri"] + 1j * table["ii"], table["rq"] + 1j * table["iq"]


def noise(work, code, vdd, channel):
    control = f"""noise v(outp_{channel}, outn_{channel}) vip_{channel} dec 50 10k 100meg
setplot noise1
wrdata noise_{channel}.txt onoise_spectrum"""
    run(work, f"noise_{channel}", filter_deck(f"trim noise of channel {channel}", code, vdd, control))
    table = read_table(work / f"noise_{channel}.txt", ["onoise"])
    return table["x"], table["onoise"]


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    shutil.copy(PDK / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")

    code = calibrate(work, vdd)
    print(f"code = {code}")

    freq, h_i, h_q = response(work, code, vdd)
    if mismatch and np.array_equal(h_i, h_q):
        raise BenchError("I and Q responses are identical in a mismatch sample")
    gains = {}
    for channel, h in (("i", h_i), ("q", h_q)):
        gains[channel] = 10 ** (gain_db(freq, h, 100e3) / 20)
        print(f"f3db_mhz = {f3db(freq, h) / 1e6:.6g}")
        print(f"gain_db = {gain_db(freq, h, 100e3):.6g}")
    if mismatch:
        rejection = image_rejection_db(value_at(freq, h_i, IMAGE_FREQUENCY), value_at(freq, h_q, IMAGE_FREQUENCY))
        print(f"irr_db = {rejection:.6g}")

    for channel in ("i", "q"):
        freq, density = noise(work, code, vdd, channel)
        print(f"noise_uvrms = {input_noise_uvrms(freq, density, gains[channel]):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError, KeyError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
