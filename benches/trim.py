"""Calibrate on the replica path, then take the filter's response and noise at the code found."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from measure import (MeasureError, bit_trials, f3db, gain_db, image_rejection_db, input_noise_uvrms, read_table,
                     shape_db, value_at)

ROOT = pathlib.Path(__file__).resolve().parents[1]
IMAGE_FREQUENCY = 1.75e6
CAL_STOP = 5.3e-6
TRIAL_NODES = ["rampp", "rampn", "az_buf", "share_buf", "strobe_buf", "cmp"]
CODES = 64


class BenchError(RuntimeError):
    pass


def kit():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    return pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def subcircuits(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def netlist(cells):
    """The netlist that signoff gives this run, which must define every listed cell."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    missing = sorted({cell.lower() for cell in cells} - subcircuits(text))
    if missing:
        raise BenchError(f"$SIGNOFF_NETLIST does not define {', '.join(missing)}")
    return text


def expand(path, skip, seen=None):
    """A project netlist with its $ROOT includes written out in place, less the subcircuits in skip.

    Subcircuits that $SIGNOFF_NETLIST defines are left out, so a drawn cell's extracted netlist
    is never shadowed by its schematic.
    """
    seen = set() if seen is None else seen
    path = pathlib.Path(str(path).replace("$ROOT", str(ROOT)))
    if path in seen:
        return ""
    seen.add(path)
    lines = []
    skipping = None
    for line in path.read_text().splitlines():
        if skipping:
            if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
                skipping = None
            continue
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start and start.group(1).lower() in skip:
            skipping = start.group(1)
            continue
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include and "$ROOT" in include.group(1):
            lines.append(expand(include.group(1), skip, seen))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    if skipping:
        raise BenchError(f"{path}: subcircuit {skipping} has no .ends")
    return "\n".join(lines)


class Decks:
    """Header, signoff's netlist and the project's own netlists for every deck of one run."""

    def __init__(self, cells):
        self.kit = kit()
        self.netlist = netlist(cells)
        self.skip = subcircuits(self.netlist)
        stdcells = self.kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        self.header = "\n".join([
            pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            self.netlist,
            f".include {stdcells}",
        ])

    def project(self, *paths):
        seen = set()
        return "\n".join(expand(ROOT / path, self.skip, seen) for path in paths)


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

# From all nodes at 0 V newton fails on the filter deck and ngspice falls back to gmin stepping.
# From every integrator output at vcm it converges directly at the corners. A mismatch sample
# starts from every node of the same corner's operating point without mismatch instead, since
# with the outputs alone held each OTA's offset drives its first stage to a rail.
OUTPUT_NODESETS = " ".join(f"v({stage}{side}_{channel})=0.65"
                           for channel in "iq" for stage in ("xfilt.o1", "xfilt.o2", "out") for side in "pn")


def without_mismatch(header):
    """The same corner's libraries less their mismatch sections."""
    text, count = re.subn(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", header, flags=re.IGNORECASE | re.MULTILINE)
    if not count:
        raise BenchError("the header has no mismatch library to leave out")
    return text


def read_operating_point(path):
    """Node voltages of an ascii raw file written after an operating point, as {node: volts}."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise BenchError(f"{path}: not an ascii raw file") from error
    names = [line.split() for line in lines[names_at:names_at + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(names) != count or any(len(name) != 3 for name in names) or len(fields) != count + 1:
        raise BenchError(f"{path}: expected {count} variables and one point")
    voltages = {}
    for (_, name, kind), field in zip(names, fields[1:]):
        if kind != "voltage" or "#" in name:
            continue
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        try:
            value = float(field)
        except ValueError as error:
            raise BenchError(f"{path}: {name} reads {field}") from error
        if not math.isfinite(value):
            raise BenchError(f"{path}: {name} reads {field}")
        voltages[name] = value
    if not voltages:
        raise BenchError(f"{path}: no node voltage")
    return voltages


def starting_point(decks, work, code, vdd):
    """.nodeset lines for every node of the filter deck at the corner's operating point without mismatch."""
    control = """op
set filetype=ascii
write operating_point.raw"""
    deck = filter_deck(decks, "trim operating point without mismatch", code, vdd, control, "i",
                       header=without_mismatch(decks.header))
    run(work, "operating_point", deck)
    voltages = read_operating_point(work / "operating_point.raw")
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in voltages.items())


def calibrate(decks, work, vdd):
    deck = f"""trim calibration on the replica path
{decks.header}
{decks.project("cells/illtrim.sp", "benches/cosim/illtrim_cal.sp", "benches/power_up.sp", "benches/loads.sp")}
xcal vdd 0 vcm refp refn clk rst_n done c0 c1 c2 c3 c4 c5 ib0 ib1 ib2 ib3 ib4 ib5 tuning
{BIAS_LOADS}
.control
set num_threads=1
save v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) {" ".join(f"v(xcal.{node})" for node in TRIAL_NODES)}
tran 1n {CAL_STOP}
* eight digits can print two time points alike
set numdgt=12
wrdata calibration.txt v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) {" ".join(f"v(xcal.{node})" for node in TRIAL_NODES)}
.endc
.end
"""
    run(work, "calibration", deck)
    table = read_table(work / "calibration.txt", ["done", "c0", "c1", "c2", "c3", "c4", "c5"] + TRIAL_NODES)
    if table["x"][-1] < CAL_STOP * (1 - 1e-6):
        raise BenchError("calibration transient stopped early")
    if table["done"][-1] < vdd / 2:
        raise BenchError("calibration never raised done")
    code = sum(1 << bit for bit in range(6) if table[f"c{bit}"][-1] > vdd / 2)

    # each bit's ramp and decision, which must agree with the code that the logic kept
    trials = bit_trials(table["x"], table["rampp"] - table["rampn"], table["az_buf"], table["share_buf"],
                        table["strobe_buf"], table["cmp"], vdd / 2)
    decisions = [decision for _, _, decision in trials]
    if decisions != [code >> bit & 1 for bit in range(5, -1, -1)]:
        raise BenchError(f"comparator decisions {decisions} disagree with code {code}")
    for level, swing, decision in trials:
        print(f"ramp_start_v = {level:.6g}")
        print(f"ramp_swing_v = {swing:.6g}")
        print(f"decision = {decision}")
    return code


def filter_deck(decks, title, code, vdd, control, drive, header=None, nodesets=None):
    bits = "\n".join(f"vb{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6))
    ac_i = 0.5 if drive == "i" else 0
    ac_q = 0.5 if drive == "q" else 0
    nodesets = nodesets or f".nodeset {OUTPUT_NODESETS}"
    return f"""{title}
{decks.header if header is None else header}
{decks.project("cells/integrator_iq.sp", "cells/filter_iq.sp", "benches/loads.sp")}
vdd vdd 0 {vdd}
vvcm vcm_src 0 0.65
rvcm vcm_src vcm 50
xbias vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 bias_four_spare
{bits}
vip_i ip_i 0 dc 0.65 ac {ac_i}
vin_i in_i 0 dc 0.65 ac {ac_i} 180
vip_q ip_q 0 dc 0.65 ac {ac_q}
vin_q in_q 0 dc 0.65 ac {ac_q} 180
rsp_i ip_i inp_i 50
rsn_i in_i inn_i 50
rsp_q ip_q inp_q 50
rsn_q in_q inn_q 50
xfilt vdd 0 vcm inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q ib0 ib1 ib2 ib3 ib4 ib5
+ b0 b1 b2 b3 b4 b5 filter_iq
xload_i outp_i outn_i 0 adc_load
xload_q outp_q outn_q 0 adc_load
{nodesets}
.control
set num_threads=1
{control}
.endc
.end
"""


def response(decks, work, code, vdd, drive, nodesets=None):
    """Both channels' outputs with one channel driven alone."""
    control = f"""ac dec 100 10k 1g
let h_i = v(outp_i) - v(outn_i)
let h_q = v(outp_q) - v(outn_q)
wrdata response_{drive}.txt real(h_i) imag(h_i) real(h_q) imag(h_q)"""
    run(work, f"response_{drive}",
        filter_deck(decks, f"trim response of both channels, {drive} driven", code, vdd, control, drive,
                    nodesets=nodesets))
    table = read_table(work / f"response_{drive}.txt", ["ri", "ii", "rq", "iq"])
    return table["x"], table["ri"] + 1j * table["ii"], table["rq"] + 1j * table["iq"]


def noise(decks, work, code, vdd, channel, nodesets=None):
    # ngspice runs a noise analysis only with its sparse solver, not with klu
    control = f"""option sparse
noise v(outp_{channel}, outn_{channel}) vip_{channel} dec 50 10k 100meg
setplot noise1
wrdata noise_{channel}.txt onoise_spectrum"""
    run(work, f"noise_{channel}", filter_deck(decks, f"trim noise of channel {channel}", code, vdd, control, channel,
                                              nodesets=nodesets))
    table = read_table(work / f"noise_{channel}.txt", ["onoise"])
    return table["x"], table["onoise"]


def arguments(argv):
    """The code given as --code N ahead of the cells, or None to calibrate, and the cell list."""
    code = None
    if argv[:1] == ["--code"]:
        text = argv[1] if len(argv) > 1 else ""
        if not re.fullmatch(r"[0-9]+", text) or int(text) >= CODES:
            raise BenchError(f"--code takes a whole number from 0 to {CODES - 1}, not {text!r}")
        code, argv = int(text), argv[2:]
    unknown = [argument for argument in argv if argument.startswith("-")]
    if unknown:
        raise BenchError(f"unknown option {unknown[0]}: only --code N may precede the cells")
    return code, argv


def start(cells):
    """Decks, run folder and supply of a command bench whose cell list is `cells`."""
    if not cells:
        raise BenchError("no cells listed: give the bench's cell list as arguments")
    decks = Decks(cells)
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    shutil.copy(decks.kit / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    return decks, work, float(os.environ["SIGNOFF_VDD"])


def main():
    forced, cells = arguments(sys.argv[1:])
    decks, work, vdd = start(cells)
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))

    # a forced code is printed under its own name, so no row on the code judges it
    if forced is None:
        code = calibrate(decks, work, vdd)
        print(f"code = {code}")
    else:
        code = forced
        print(f"calibration skipped, code forced to {code}")
        print(f"forced_code = {code}")

    nodesets = starting_point(decks, work, code, vdd) if mismatch else None
    freq, h_ii, h_qi = response(decks, work, code, vdd, "i", nodesets)
    freq_q, h_iq, h_qq = response(decks, work, code, vdd, "q", nodesets)
    if not np.array_equal(freq, freq_q):
        raise BenchError("the two AC sweeps differ")
    if mismatch and np.array_equal(h_ii, h_qq):
        raise BenchError("I and Q responses are identical in a mismatch sample")
    gains = {}
    for channel, h in (("i", h_ii), ("q", h_qq)):
        gains[channel] = 10 ** (gain_db(freq, h, 100e3) / 20)
        print(f"f3db_mhz = {f3db(freq, h) / 1e6:.6g}")
        print(f"gain_db = {gain_db(freq, h, 100e3):.6g}")
        print(f"shape_db = {shape_db(freq, h):.6g}")
    if mismatch:
        pair = [[value_at(freq, h, IMAGE_FREQUENCY) for h in row] for row in ((h_ii, h_iq), (h_qi, h_qq))]
        print(f"irr_db = {image_rejection_db(pair):.6g}")

    for channel in ("i", "q"):
        freq, density = noise(decks, work, code, vdd, channel, nodesets)
        print(f"noise_uvrms = {input_noise_uvrms(freq, density, gains[channel]):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError, KeyError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
