"""Plots and tables of the datasheet, made from the folder of a sign-off run."""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import (MeasureError, bit_trials, gain_db, read_figures, read_table,  # noqa: E402
                     rising_edges, shape_departure_db, share_at_least)

SCRIPT = "doc/datasheet.py"
TABLES = "tables.rst"
LAYOUT_PLOT = "integrator_iq_layout.png"
CUTOFF_HZ = 10e6
REFERENCE_HZ = 100e3
NOISE_BAND_HZ = (0.1e6, 10e6)
TONE_HZ = 1e6
TONE_PERIODS = 3
SAMPLES_PER_PERIOD = 64
HD3_CODES = [0, 63]
HD3_AGREEMENT_DB = 0.05
BITS = 6
CALIBRATION_COLUMNS = ["done", "c0", "c1", "c2", "c3", "c4", "c5",
                       "rampp", "rampn", "az_buf", "share_buf", "strobe_buf", "cmp"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NO_NETLIST = {"logic": "RTL in Icarus", "flow": "gate netlist from the OpenROAD flow"}
MODEL_BENCH = "model"
MODEL_FIGURE = "trim.irr_db"
STYLE = {"figure.dpi": 100, "font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2}


class DatasheetError(RuntimeError):
    pass


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def need(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    return path


def number(value):
    return f"{value:.4g}"


def joined(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


# configuration and run

def load_config(path):
    """The configuration with its included files added up, the included ones first."""
    top = tomllib.loads(need(path).read_text())
    include = top.pop("include", [])
    names = [include] if isinstance(include, str) else include
    parts = [tomllib.loads(need(ROOT / name).read_text()) for name in names]
    settings = {}
    for part in parts + [top]:
        for key, value in part.items():
            if isinstance(value, list):
                settings[key] = settings.get(key, []) + value
            elif isinstance(value, dict):
                settings[key] = {**settings.get(key, {}), **value}
            else:
                settings[key] = value
    if not settings.get("corner") or not settings.get("spec"):
        raise DatasheetError(f"{shown(path)} names no corner or no row")
    return settings


def read_values(run):
    """Every value of spec/values.csv, by row, as (where, value) pairs."""
    path = need(run / "spec" / "values.csv")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise DatasheetError(f"{shown(path)}: columns {reader.fieldnames}, expected {VALUE_COLUMNS}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{shown(path)}: row {line['row']} has no number: {line['value']!r}") from None
            if not math.isfinite(value) or not line["where"]:
                raise DatasheetError(f"{shown(path)}: row {line['row']} is garbled")
            values.setdefault(line["row"], []).append((line["where"], value))
    if not values:
        raise DatasheetError(f"{shown(path)} holds no value")
    return values


def sample_of(where):
    match = re.fullmatch(r"(\w+) sample (\d+)", where)
    return (match.group(1), int(match.group(2))) if match else (where, None)


def samples_of(where):
    """A statistic's place ("tt, sigma of 10 samples") as the samples it was taken over."""
    match = re.fullmatch(r"(\w+), \S+ of (\d+) samples", where)
    if not match:
        return [where]
    return [f"{match.group(1)} sample {seed}" for seed in range(1, int(match.group(2)) + 1)]


def folder(run, bench, where):
    corner, sample = sample_of(where)
    path = run / "spec" / bench / (corner if sample is None else f"{corner}_sample_{sample}")
    if not path.is_dir():
        raise DatasheetError(f"{shown(path)} is missing")
    return path


def instances(schematic):
    """Subcircuits that a schematic instantiates."""
    names = set()
    for line in need(schematic).read_text().splitlines():
        if re.match(r"\s*x", line, re.IGNORECASE):
            words = [word for word in line.split(";")[0].split("$")[0].split()[1:] if "=" not in word]
            if words:
                names.add(words[-1].lower())
    return names


def netlist_of(path, config):
    """What a run simulated: the cells that signoff gave it, drawn ones as extracted."""
    bench = path.parent.name
    if bench in NO_NETLIST:
        return NO_NETLIST[bench]
    cells_file = path / "cells.spice"
    if not cells_file.exists():
        raise DatasheetError(f"{shown(cells_file)} is missing")
    text = cells_file.read_text()
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    extracted = {name.lower() for name in re.findall(r"^\*\s*(\w+), extracted\b", text, re.MULTILINE)}
    library = config.get("library", {})
    cells = [cell.lower() for cell in library.get("cells", [])]
    inside = set()
    for cell in extracted:
        inside |= instances(ROOT / library.get("schematic", "cells/{cell}.sp").format(cell=cell))
    schematic = [cell for cell in cells if cell in defined and cell not in extracted and cell not in inside]
    kit = sorted(name for name in defined if name.startswith("sg13g2_"))
    parts = []
    if extracted:
        parts.append(f"extracted {joined(sorted(extracted))}")
    if schematic:
        parts.append(f"schematic {joined(schematic)}")
    if kit:
        parts.append("kit logic cells")
    if not parts:
        raise DatasheetError(f"{shown(cells_file)} defines no cell of the library")
    if bench == MODEL_BENCH:
        return "Python model against " + ", ".join(parts)
    return ", ".join(parts)


def bench_figures(path):
    """Figures that one run printed in its logs."""
    figures = {}
    for name in ("command.log", "run.log", "post.log"):
        if (path / name).exists():
            try:
                for key, found in read_figures(path / name).items():
                    figures.setdefault(key, []).extend(found)
            except MeasureError as error:
                raise DatasheetError(str(error)) from error
    if not figures:
        raise DatasheetError(f"{shown(path)}: no figure printed")
    return figures


# curves

def save(figure, path, run, what):
    figure.savefig(path, metadata={"Software": SCRIPT,
                                   "Description": f"{what}, generated by {SCRIPT} from {shown(run)}"})
    plt.close(figure)


def butterworth_db(freq):
    return -10 * np.log10(1 + (np.asarray(freq) / CUTOFF_HZ) ** 6)


def read_responses(run, corners):
    responses = {}
    for corner in corners:
        table = read_table(need(folder(run, "trim", corner) / "response_i.txt"), ["ri", "ii", "rq", "iq"])
        responses[corner] = (table["x"], table["ri"] + 1j * table["ii"])
    return responses


def response_curve(run, responses, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True, height_ratios=[2, 1])
    reference = gain_db(*responses["tt"], REFERENCE_HZ)
    grid = np.logspace(5, 8, 400)
    top.semilogx(grid / 1e6, reference + butterworth_db(grid), "k--", label="ideal, 10 MHz")
    for corner, (freq, h) in responses.items():
        band = (freq >= 1e5) & (freq <= 1e8)
        magnitude = 20 * np.log10(np.abs(h))
        top.semilogx(freq[band] / 1e6, magnitude[band], label=corner)
        # against the ideal of the corner's own -3 dB point, as the shape row judges it
        passband, departure = shape_departure_db(freq, h, REFERENCE_HZ)
        bottom.semilogx(passband / 1e6, departure, label=corner)
    top.set_ylabel("gain (dB)")
    top.set_ylim(reference - 60, reference + 5)
    top.legend()
    bottom.set_ylabel("less ideal at own\n-3 dB point (dB)")
    bottom.set_xlabel("frequency (MHz)")
    figure.tight_layout()
    save(figure, path, run, "frequency response of channel I")


def read_noise(run, corners):
    densities = {}
    for corner in corners:
        table = read_table(need(folder(run, "trim", corner) / "noise_i.txt"), ["onoise"])
        densities[corner] = (table["x"], table["onoise"])
    return densities


def noise_curve(run, densities, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner, (freq, density) in densities.items():
        axes.semilogx(freq / 1e6, density * 1e9, label=corner)
    axes.axvspan(*(np.array(NOISE_BAND_HZ) / 1e6), color="0.9", zorder=0, label="integrated band")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output noise (nV/√Hz)")
    axes.set_ylim(bottom=0)
    axes.legend()
    figure.tight_layout()
    save(figure, path, run, "output noise density of channel I")


def spectrum_dbc(t, v):
    """Harmonics of the tone over the last periods, in dB against the fundamental, on a uniform grid."""
    span = TONE_PERIODS / TONE_HZ
    if t[-1] - t[0] < span:
        raise DatasheetError(f"transient of {t[-1] - t[0]:g} s holds fewer than {TONE_PERIODS} periods")
    points = SAMPLES_PER_PERIOD * TONE_PERIODS
    grid = t[-1] - span + np.arange(points) * span / points
    amplitude = np.abs(np.fft.rfft(np.interp(grid, t, v)))
    fundamental = amplitude[TONE_PERIODS]
    if fundamental == 0:
        raise DatasheetError("no fundamental in the hd3 transient")
    freq = np.arange(amplitude.size) * TONE_HZ / TONE_PERIODS
    return freq, 20 * np.log10(np.maximum(amplitude, 1e-30 * fundamental) / fundamental)


def read_spectra(run, corners):
    """Each corner's output spectrum at every code, checked against the HD3 that the bench printed."""
    columns = [f"{side}{code}" for code in HD3_CODES for side in ("p", "n")]
    spectra = {}
    for corner in corners:
        where = folder(run, "hd3", corner)
        table = read_table(need(where / "hd3.txt"), columns)
        printed = bench_figures(where).get("hd3_dbc", [])
        if len(printed) != len(HD3_CODES):
            raise DatasheetError(f"{shown(where)}: {len(printed)} hd3_dbc figures, expected {len(HD3_CODES)}")
        spectra[corner] = {}
        for code, figure_printed in zip(HD3_CODES, printed):
            freq, level = spectrum_dbc(table["x"], table[f"p{code}"] - table[f"n{code}"])
            third = level[3 * TONE_PERIODS]
            if abs(third - figure_printed) > HD3_AGREEMENT_DB:
                raise DatasheetError(f"{shown(where)}: code {code} spectrum gives {third:.2f} dBc for HD3, "
                                     f"the bench printed {figure_printed:.2f}")
            spectra[corner][code] = (freq, level)
    return spectra


def hd3_curve(run, spectra, path):
    figure, axes = plt.subplots(1, len(HD3_CODES), figsize=(6.4, 3.2), sharey=True)
    for index, (corner, by_code) in enumerate(spectra.items()):
        for code, ax in zip(HD3_CODES, axes):
            freq, level = by_code[code]
            shown_bins = (freq > 0) & (freq <= 10 * TONE_HZ)
            position = (freq[shown_bins] + (index - 1) * 0.08 * TONE_HZ) / 1e6
            ax.vlines(position, -140, level[shown_bins], color=f"C{index}", linewidth=0.8)
            ax.plot(position, level[shown_bins], ".", color=f"C{index}", label=corner)
            ax.set_title(f"code {code}")
            ax.set_xlabel("frequency (MHz)")
    axes[0].set_ylabel("level (dBc)")
    axes[0].set_ylim(-140, 5)
    axes[0].legend(loc="upper right")
    figure.tight_layout()
    save(figure, path, run, "spectrum of the 1 MHz tone at the output of channel I")


def trial_codes(decisions):
    code, trials = 0, []
    for decision, bit in zip(decisions, range(BITS - 1, -1, -1)):
        trial = code | 1 << bit
        trials.append(trial)
        if decision:
            code = trial
    return trials, code


def calibration_record(run, corner, vdd):
    """Strobe times, trial codes and decisions of one calibration, checked against the code it printed."""
    where = folder(run, "trim", corner)
    table = read_table(need(where / "calibration.txt"), CALIBRATION_COLUMNS)
    threshold = vdd / 2
    ramp = table["rampp"] - table["rampn"]
    trials = bit_trials(table["x"], ramp, table["az_buf"], table["share_buf"], table["strobe_buf"],
                        table["cmp"], threshold)
    strobes = rising_edges(table["x"], table["strobe_buf"], threshold)
    done = rising_edges(table["x"], table["done"], threshold)
    if len(trials) != BITS or done.size == 0:
        raise DatasheetError(f"{shown(where)}: {len(trials)} bit trials and {done.size} rises of done")
    decisions = [decision for _, _, decision in trials]
    codes, code = trial_codes(decisions)
    loaded = sum(1 << bit for bit in range(BITS) if table[f"c{bit}"][-1] > threshold)
    printed = bench_figures(where).get("code", [])
    if printed != [code] or loaded != code:
        raise DatasheetError(f"{shown(where)}: decisions give code {code}, the banks hold {loaded}, "
                             f"the bench printed {printed}")
    return {"t": table["x"], "ramp": ramp, "strobes": strobes, "codes": codes, "decisions": decisions,
            "code": code, "done": done[0], "trials": trials}


def calibration_curve(run, records, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner, record in records.items():
        strobes = record["strobes"]
        trial = np.mean(np.diff(strobes))
        codes = np.array(record["codes"])

        # each trial is drawn up to its own strobe, the code found from done to the end
        times = np.concatenate(([strobes[0] - trial], strobes, [record["done"], record["t"][-1]])) * 1e6
        line, = top.step(times, np.concatenate(([codes[0]], codes, [record["code"]] * 2)), where="pre",
                         label=f"{corner}, code {record['code']}")
        kept = np.array(record["decisions"], dtype=bool)
        top.plot(strobes[kept] * 1e6, codes[kept], "o", color=line.get_color())
        top.plot(strobes[~kept] * 1e6, codes[~kept], "o", mfc="none", color=line.get_color())

        window = record["t"] >= strobes[0] - trial
        bottom.plot(record["t"][window] * 1e6, record["ramp"][window], color=line.get_color(), linewidth=0.8)
    top.set_ylabel("trial code")
    top.set_ylim(0, 1 << BITS)
    top.legend(loc="upper right")
    bottom.set_ylabel("ramp (V, differential)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    save(figure, path, run, "trial codes and replica ramp of the calibration")


def image_rejection_curve(run, draws, samples, limits, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.hist(draws, bins=60, color="tab:blue", alpha=0.7, label=f"model, {draws.size} draws")
    for limit, style in zip(limits, ["--", ":"]):
        axes.axvline(limit, color="k", linestyle=style, linewidth=0.8, label=f"{number(limit)} dB")
    if samples:
        axes.plot(samples, np.zeros(len(samples)), "|", color="tab:red", markersize=14,
                  label=f"transistors, {len(samples)} samples")
    axes.set_xlabel("image rejection at 1.75 MHz (dB)")
    axes.set_ylabel("draws")
    axes.legend()
    figure.tight_layout()
    save(figure, path, run, "image-rejection distribution from the model")


def read_draws(path):
    try:
        draws = np.loadtxt(need(path), ndmin=1)
    except ValueError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from error
    if draws.ndim != 1 or draws.size < 2 or not np.all(np.isfinite(draws)):
        raise DatasheetError(f"{shown(path)}: expected one finite value a line")
    return draws


# tables

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            # a lone punctuation mark (a unit of %) would read as a section underline
            text = f"\\{cell}" if re.fullmatch(r"[^\w\s]", str(cell)) else cell
            lines.append(f"   {'*' if index == 0 else ' '} - {text}".rstrip())
    return lines


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def characteristic(found):
    if not found:
        return ["", "not in this run", ""]
    nominal = [value for where, value in found if where == "tt"]
    low = min(found, key=lambda pair: pair[1])
    high = max(found, key=lambda pair: pair[1])
    typical = ""
    if nominal:
        typical = number(nominal[0]) if min(nominal) == max(nominal) else \
            f"{number(min(nominal))} to {number(max(nominal))}"
    return [f"{number(low[1])} ({low[0]})", typical, f"{number(high[1])} ({high[0]})"]


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def seed_text(seeds):
    """Seeds as ranges, such as 1 to 2, 4 to 10."""
    seeds = sorted(seeds)
    ranges = [[seeds[0], seeds[0]]]
    for seed in seeds[1:]:
        if seed == ranges[-1][1] + 1:
            ranges[-1][1] = seed
        else:
            ranges.append([seed, seed])
    return ", ".join(str(low) if low == high else f"{low} to {high}" for low, high in ranges)


def places_text(places, config):
    """Corners and mismatch samples, in the configuration's order of corners."""
    order = [corner["name"] for corner in config["corner"]]
    corners = [corner for corner in order if corner in places]
    seeds = {}
    for corner, seed in (sample_of(where) for where in places):
        if seed is not None:
            seeds.setdefault(corner, []).append(seed)
    by_seeds = {}
    for corner in sorted(seeds, key=lambda name: order.index(name) if name in order else len(order)):
        by_seeds.setdefault(seed_text(seeds[corner]), []).append(corner)
    parts = [", ".join(corners)] if corners else []
    parts += [f"mismatch seeds {text} at {joined(names)}" for text, names in by_seeds.items()]
    return ", ".join(parts) if parts else "none"


def runs_part(run, config_path, config, values):
    benches = {}
    for row in config["spec"]:
        for where, _ in values.get(row["name"], []):
            benches.setdefault(row["figure"].split(".")[0], set()).update(samples_of(where))
    if not benches:
        raise DatasheetError(f"{shown(run / 'spec' / 'values.csv')} holds no row of {shown(config_path)}")
    rows = []
    for bench, places in sorted(benches.items()):
        made = {re.sub(r"_sample_(\d+)$", r" sample \1", path.name)
                for path in (run / "spec" / bench).iterdir() if path.is_dir()}
        netlists = sorted({netlist_of(folder(run, bench, where), config) for where in places})
        rows.append([bench, places_text(made, config), places_text(places, config), " or ".join(netlists)])
    verdict = ""
    report = run / "report.json"
    if report.exists():
        verdict = json.loads(report.read_text()).get("verdict", "")
    lines = [f"The figures and curves come from the run in ``{shown(run)}`` of configuration "
             f"``{shown(config_path)}``" + (f", whose verdict was {verdict}." if verdict else "."),
             "Each bench ran as follows, and spec/values.csv holds the values of the runs in the third column.",
             ""]
    return lines + list_table(["bench", "runs", "runs with values", "netlist"], rows, [8, 32, 30, 30])


def corners_part(config):
    rows = []
    for corner in config["corner"]:
        passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap"))
        rows.append([corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]), passives])
    return list_table(["corner", "process", "vdd (V)", "temperature (C)", "res, cap"], rows)


def characteristics_part(config, values):
    rows = []
    for row in config["spec"]:
        found = values.get(row["name"], [])
        rows.append([row["name"], row["about"]] + characteristic(found)
                    + [row.get("unit", ""), limit_text(row), row["figure"].split(".")[0]])
    return list_table(["row", "description", "min", "typ (tt)", "max", "unit", "limit", "bench"], rows,
                      [12, 36, 11, 9, 11, 6, 10, 6])


def calibration_part(records):
    rows = []
    for corner, record in records.items():
        swings = [swing for _, swing, _ in record["trials"]]
        starts = [level for level, _, _ in record["trials"]]
        rows.append([corner, record["code"], "".join(str(decision) for decision in record["decisions"]),
                     span(swings), span(starts)])
    return list_table(["corner", "code", "decisions, MSB first", "ramp swing (V)", "ramp start (V)"], rows)


def core_part(core_run):
    report = need(core_run / "report.json")
    try:
        settings = json.loads(report.read_text())
        figures = settings["figures"]
        area, wiring = figures["integrator_iq.area_um2"], figures["integrator_iq.wiring_fF"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{shown(report)}: no area or wiring figure ({error})") from error
    rows = [["area", f"{area:,.0f}", "um²"], ["wiring capacitance", f"{wiring / 1000:.2f}", "pF"]]
    return [f"From the run in ``{shown(core_run)}`` (configuration {settings.get('name', '?')}, "
            f"verdict {settings.get('verdict', '?')}).", ""] + list_table(["figure", "value", "unit"], rows)


def model_part(draws, samples, limits, draws_path):
    rows = [["draws", str(draws.size)], ["least (dB)", number(draws.min())],
            ["median (dB)", number(float(np.median(draws)))]]
    rows += [[f"share at {number(limit)} dB or more", f"{share_at_least(draws, limit):.4f}"] for limit in limits]
    if samples:
        rows.append(["transistor samples, least to greatest (dB)", span(samples)])
    return [f"From ``{shown(draws_path)}``, written by the model bench.", ""] + list_table(["figure", "value"], rows)


def pending_part(path):
    rows = []
    for line in need(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{shown(path)}: {key} has no reason")
        rows.append([f"``{key}``", reason.strip()])
    if not rows:
        return ["The pending list is empty."]
    return list_table(["item", "state"], rows, [30, 70])


def figure_block(name, caption):
    return [f".. figure:: datasheet/{name}", "   :width: 90 %", "", f"   {caption}", ""]


def curves_part(run, netlists, corners, model=None):
    corner_text = ", ".join(corners)
    where = f"``{shown(run)}``"
    lines = figure_block("response.png",
                         f"Frequency response of channel I after calibration at {corner_text}, against the ideal "
                         f"third-order Butterworth at 10 MHz scaled to the tt gain at 100 kHz. The lower panel "
                         f"is each corner's response less the ideal scaled to its own gain (trim bench, {where}, "
                         f"{netlists['trim']}).")
    lines += figure_block("noise.png",
                          f"Output noise density of channel I at the calibrated code, an estimate from .noise, "
                          f"at {corner_text} (trim bench, {where}, {netlists['trim']}).")
    lines += figure_block("hd3.png",
                          f"Spectrum of channel I for a 1 MHz tone at 0.8 Vpp differential output, taken over "
                          f"the last {TONE_PERIODS} periods of the transient at codes 0 and 63, at {corner_text}, "
                          f"drawn side by side at each harmonic (hd3 bench, {where}, {netlists['hd3']}).")
    lines += figure_block("calibration.png",
                          f"Trial codes at each strobe (filled where the bit is kept) and the replica's "
                          f"differential ramp during calibration at {corner_text} (trim bench, {where}, "
                          f"{netlists['trim']}).")
    if model:
        lines += figure_block("image_rejection.png",
                              "Image rejection at 1.75 MHz over the model's draws of R and C mismatch, with the "
                              "transistor samples of the same run at tt.")
        lines += model + [""]
    lines += [f".. figure:: {LAYOUT_PLOT}", "   :width: 60 %", "",
              "   The drawn core, integrator_iq, as built by ``make layout`` and drawn by ``make layout-plot``.", ""]
    return lines


def write_tables(path, run, parts):
    lines = [f".. generated by {SCRIPT} from {shown(run)}, do not edit", ""]
    for name, body in parts:
        lines += [f".. begin {name}", ""] + body + ["", f".. end {name}", ""]
    path.write_text("\n".join(lines))


# run

def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots and tables from a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/illtrim", type=pathlib.Path,
                        help="folder of the run (default: the whole sign-off run)")
    parser.add_argument("--config", default="signoff/illtrim.toml", type=pathlib.Path)
    parser.add_argument("--core-run", default="build/signoff/integrator_iq", type=pathlib.Path,
                        help="folder of the run of the drawn core's configuration")
    parser.add_argument("--pending", default="signoff/pending", type=pathlib.Path)
    parser.add_argument("--model-draws", type=pathlib.Path,
                        help="image-rejection draws of the model bench (default: spec/model/tt/image_rejection.txt "
                             "in the run)")
    parser.add_argument("--no-model", action="store_true",
                        help="leave out the model's image-rejection distribution")
    parser.add_argument("--out", default="doc/datasheet", type=pathlib.Path)
    options = parser.parse_args(argv)

    config = load_config(options.config)
    values = read_values(options.run)
    corners = [corner["name"] for corner in config["corner"]]
    supplies = {corner["name"]: float(corner["vdd"]) for corner in config["corner"]}

    # every input is read before anything is written
    netlists = {bench: " or ".join(sorted({netlist_of(folder(options.run, bench, corner), config)
                                         for corner in corners}))
                for bench in ("trim", "hd3")}
    responses = read_responses(options.run, corners)
    densities = read_noise(options.run, corners)
    spectra = read_spectra(options.run, corners)
    records = {corner: calibration_record(options.run, corner, supplies[corner]) for corner in corners}
    parts = [("run", runs_part(options.run, options.config, config, values)), ("corners", corners_part(config)),
             ("characteristics", characteristics_part(config, values)),
             ("calibration", calibration_part(records)), ("core", core_part(options.core_run))]
    pending = pending_part(options.pending)
    need(ROOT / "doc" / LAYOUT_PLOT)

    model = None
    if not options.no_model:
        draws_path = options.model_draws or options.run / "spec" / MODEL_BENCH / "tt" / "image_rejection.txt"
        draws = read_draws(draws_path)
        limits = sorted({row["min"] for row in config["spec"] if row["figure"] == MODEL_FIGURE and "min" in row})
        by_sample = {where: value for row in config["spec"] if row["figure"] == MODEL_FIGURE and row.get("samples")
                     for where, value in values.get(row["name"], []) if sample_of(where)[0] == "tt"
                     and sample_of(where)[1] is not None}
        samples = sorted(by_sample.values())
        model = model_part(draws, samples, limits, draws_path)
    else:
        print("image-rejection distribution of the model left out (--no-model)")

    options.out.mkdir(parents=True, exist_ok=True)
    plt.rcParams.update(STYLE)
    response_curve(options.run, responses, options.out / "response.png")
    noise_curve(options.run, densities, options.out / "noise.png")
    hd3_curve(options.run, spectra, options.out / "hd3.png")
    calibration_curve(options.run, records, options.out / "calibration.png")
    made = ["response.png", "noise.png", "hd3.png", "calibration.png"]
    if model:
        image_rejection_curve(options.run, draws, samples, limits, options.out / "image_rejection.png")
        made.append("image_rejection.png")
    parts += [("curves", curves_part(options.run, netlists, corners, model)), ("pending", pending)]
    write_tables(options.out / TABLES, options.run, parts)

    # a figure left from an earlier run would pass for this one
    for stale in options.out.glob("*.png"):
        if stale.name not in made:
            stale.unlink()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet not made: {error}", file=sys.stderr)
        sys.exit(1)
