"""Records run outside CI: the crossed corners, the long mismatch run and the drift of the trim testbench."""

import argparse
import json
import pathlib
import re
import sys
import tomllib

import numpy as np

from measure import MeasureError, farthest, read_figures, share_at_least

ROOT = pathlib.Path(__file__).resolve().parents[1]
KEPT_TABLES = {"library", "cell", "spice", "vars", "bench"}
NOMINAL_CUTOFF_MHZ = 10.0
CODES = 64

# drift: tt devices at 1.2 V with typical passives at both ends of the temperature range
DRIFT_TEMPS = {"tt_cold": -20, "tt_hot": 85}
DRIFT_DIRECTIONS = [("tt_cold", "tt_hot"), ("tt_hot", "tt_cold")]
RPPD_TC1 = 170e-6


class RecordError(RuntimeError):
    pass


def derived_config(head, source, output):
    """head followed by the library, spice settings and benches of the sign-off configuration."""
    blocks = []
    keep = False
    for line in source.read_text().splitlines():
        header = re.match(r"\s*\[\[?\s*([A-Za-z_]+)", line)
        if header:
            keep = header.group(1) in KEPT_TABLES
        if keep:
            blocks.append(line)
    if not any(line.strip() == "[[bench]]" for line in blocks):
        raise RecordError(f"{source} holds no bench")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(head + f"\n# from {source.relative_to(ROOT)}\n" + "\n".join(blocks) + "\n")


def crossed_config(corners, source, output):
    derived_config(corners.read_text(), source, output)


def bench_figures(folder):
    """Every figure that one run of a bench printed, from its command, deck and post-processing logs."""
    logs = [folder / name for name in ("command.log", "run.log", "post.log") if (folder / name).exists()]
    if not logs:
        raise MeasureError(f"{folder}: no log")
    figures = {}
    for log in logs:
        for name, values in read_figures(log).items():
            figures.setdefault(name, []).extend(values)
    if not figures:
        raise MeasureError(f"{folder}: no figure printed")
    return figures


def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def sim_messages(log, benches, crossings):
    """The line that signoff sim printed for each run, where it is no plain list of figures."""
    messages = {}
    for line in log.read_text().splitlines():
        match = re.match(r"(\w+) (\w+): (.*)$", line)
        if not match or match.group(1) not in benches or match.group(2) not in crossings:
            continue
        items = [item.strip() for item in match.group(3).split(", ")]
        if not all(re.match(r"\w+=\S", item) for item in items):
            messages[match.group(2), match.group(1)] = match.group(3)
    return messages


def crossed_summary(config, run, crossings, benches, output):
    settings = tomllib.loads(config.read_text())
    corners = {corner["name"]: corner for corner in settings["corner"]}
    unknown = [name for name in crossings if name not in corners]
    if unknown:
        raise RecordError(f"crossings not in {config}: {', '.join(unknown)}")

    log = run.parent / "sim.log"
    messages = sim_messages(log, benches, crossings)
    results = {}
    failures = len(messages)
    for crossing in crossings:
        for bench in benches:
            try:
                results[crossing, bench] = bench_figures(run / "spec" / bench / crossing)
            except MeasureError as error:
                results[crossing, bench] = str(error)
                failures += 1

    lines = ["# Crossed corners", ""]
    lines += ["| crossing | process | vdd (V) | temp (C) | res, cap |", "|---|---|---|---|---|"]
    for crossing in crossings:
        corner = corners[crossing]
        lines.append(f"| {crossing} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')} |")

    lines += ["", "## Figures", "", "| crossing | bench | figure | values | count |", "|---|---|---|---|---|"]
    for crossing in crossings:
        for bench in benches:
            figures = results[crossing, bench]
            if isinstance(figures, str):
                lines.append(f"| {crossing} | {bench} | run failed | {figures} | 0 |")
                continue
            for name, values in figures.items():
                lines.append(f"| {crossing} | {bench} | {name} | {span(values)} | {len(values)} |")

    lines += ["", "## Runs that failed", ""]
    if messages:
        lines += ["| crossing | bench | message from signoff sim |", "|---|---|---|"]
        lines += [f"| {crossing} | {bench} | {text} |" for (crossing, bench), text in sorted(messages.items())]
    else:
        lines.append("None: every run printed its figures.")

    table = run / "spec" / "table.md"
    lines += ["", "## Rows", ""]
    lines += [table.read_text().strip()] if table.exists() else ["signoff sim wrote no table."]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return failures


def mismatch_summary(run, samples, limits, output):
    rows = tomllib.loads(limits.read_text()).get("spec", [])
    irr_limits = sorted({row["min"] for row in rows if row.get("figure") == "trim.irr_db" and "min" in row})
    if not irr_limits:
        raise RecordError(f"{limits} has no image-rejection row")

    cutoffs = {"i": [], "q": []}
    codes, rejections, failed = [], [], []
    for seed in range(1, samples + 1):
        try:
            figures = bench_figures(run / "spec" / "trim" / f"tt_sample_{seed}")
            cutoff_i, cutoff_q = figures["f3db_mhz"]
            (code,), (rejection,) = figures["code"], figures["irr_db"]
        except (MeasureError, KeyError, ValueError) as error:
            failed.append((seed, str(error) or "figure missing"))
            continue
        cutoffs["i"].append(cutoff_i)
        cutoffs["q"].append(cutoff_q)
        codes.append(code)
        rejections.append(rejection)

    done = len(codes)
    lines = ["# Mismatch run of the trim testbench", "",
             f"Samples at tt with seeds 1 to {samples}: {done} finished, {len(failed)} failed.", ""]
    lines += ["| figure | value |", "|---|---|"]
    if done:
        for channel in ("i", "q"):
            values = cutoffs[channel]
            lines.append(f"| cutoff of channel {channel.upper()}, farthest from 10 MHz | "
                         f"{farthest(values, NOMINAL_CUTOFF_MHZ):.4g} MHz (range {span(values)}) |")
        lines.append(f"| calibrated code | {span(codes)}, mean {np.mean(codes):.3g}, sigma {np.std(codes, ddof=1) if done > 1 else 0:.3g} |")
        lines.append(f"| image rejection | worst {min(rejections):.4g} dB (range {span(rejections)}) |")
    for limit in irr_limits:
        passed = round(share_at_least(rejections, limit) * done) if done else 0
        lines.append(f"| image-rejection yield at {limit:g} dB | {passed} of {samples} samples "
                     f"({100 * passed / samples:.1f}%), failed samples counted as missed |")
    if failed:
        lines += ["", "| failed seed | reason |", "|---|---|"] + [f"| {seed} | {reason} |" for seed, reason in failed]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return len(failed)


# drift

def drift_head():
    lines = ["# Generated by benches/records.py drift-config; edit the generator, not this file.",
             'kind = "models"', 'kit = "ihp-sg13g2"', "", "[models]",
             'no_liberty = "drift records of the trim testbench, outside sign-off"']
    for name, temp in DRIFT_TEMPS.items():
        lines += ["", "[[corner]]", f'name = "{name}"', 'process = "tt"', "vdd = 1.2", f"temp = {temp}"]
    return "\n".join(lines) + "\n"


def drift_config(source, output):
    derived_config(drift_head(), source, output)


def held_bench(found):
    return f"trim_{found}_code"


def code_and_cutoffs(folder, name):
    """The code printed under name and the cutoff of each channel, from one trim run."""
    figures = bench_figures(folder)
    codes = figures.get(name, [])
    if len(codes) != 1 or codes[0] != int(codes[0]) or not 0 <= codes[0] < CODES:
        raise RecordError(f"{folder}: {name} printed as {codes}, not one code from 0 to {CODES - 1}")
    cutoffs = figures.get("f3db_mhz", [])
    if len(cutoffs) != 2 or min(cutoffs) <= 0:
        raise RecordError(f"{folder}: f3db_mhz printed as {cutoffs}, not one cutoff for each channel")
    return int(codes[0]), cutoffs, figures


def held_config(config, source, found, output):
    """The drift configuration and one more trim bench for each end, its code forced to the one found there."""
    benches = [bench for bench in tomllib.loads(source.read_text()).get("bench", []) if bench.get("name") == "trim"]
    if len(benches) != 1 or "benches/trim.py " not in benches[0].get("command", ""):
        raise RecordError(f"{source} has no trim bench that runs benches/trim.py")
    trim = benches[0]

    lines = [config.read_text().rstrip(), "", "# trim with the code found at each end forced"]
    for corner in DRIFT_TEMPS:
        code, _, _ = code_and_cutoffs(found / "spec" / "trim" / corner, "code")
        command = trim["command"].replace("benches/trim.py ", f"benches/trim.py --code {code} ", 1)
        lines += ["", "[[bench]]", f'name = "{held_bench(corner)}"', f"command = {json.dumps(command)}",
                  f"cell = {json.dumps(trim['cell'])}"]
        if "minutes" in trim:
            lines.append(f"minutes = {trim['minutes']}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")


def drift_summary(folder, output):
    """Cutoff at each end's own code and with that code held at the other end, against rppd's drift."""
    failed = []
    found = {}
    for corner in DRIFT_TEMPS:
        try:
            found[corner] = code_and_cutoffs(folder / "found" / "spec" / "trim" / corner, "code")[:2]
        except (RecordError, MeasureError) as error:
            failed.append((f"trim at {corner}", str(error)))
    held = {}
    for start, end in DRIFT_DIRECTIONS:
        bench = held_bench(start)
        try:
            code, cutoffs, figures = code_and_cutoffs(folder / f"held_at_{end}" / "spec" / bench / end, "forced_code")
            if "code" in figures:
                raise RecordError(f"{bench} at {end} calibrated although its code was forced")
            if start in found and code != found[start][0]:
                raise RecordError(f"{bench} at {end} took code {code}, not the {found[start][0]} found at {start}")
            held[start, end] = cutoffs
        except (RecordError, MeasureError) as error:
            failed.append((f"{bench} at {end}", str(error)))

    step = max(DRIFT_TEMPS.values()) - min(DRIFT_TEMPS.values())
    lines = ["# Drift of the calibrated cutoff", "",
             "The code found at one end of the temperature range is held at the other end (tt devices, 1.2 V, "
             f"typical passives). rppd's {RPPD_TC1 * 1e6:.0f} ppm/K alone moves the cutoff by "
             f"{100 * RPPD_TC1 * step:.3f} % over the {step} K between the ends, down when the code is held hot.", ""]
    lines += ["| corner | temp (C) | code found |", "|---|---|---|"]
    for corner, temp in DRIFT_TEMPS.items():
        lines.append(f"| {corner} | {temp} | {found[corner][0] if corner in found else 'run failed'} |")

    codes = {found[corner][0] for corner in found}
    if len(found) == len(DRIFT_TEMPS) and len(codes) == 1:
        lines += ["", f"Both ends found code {codes.pop()}, so each held run repeats the calibrated run of the other "
                  "end, and the move is the drift of the filter at that code."]

    lines += ["", "| found at | held at | code | channel | cutoff found (MHz) | cutoff held (MHz) | move (%) "
              "| rppd alone (%) | beyond rppd (%) |", "|---|---|---|---|---|---|---|---|---|"]
    for start, end in DRIFT_DIRECTIONS:
        expected = -100 * RPPD_TC1 * (DRIFT_TEMPS[end] - DRIFT_TEMPS[start])
        if start not in found or (start, end) not in held:
            lines.append(f"| {start} | {end} | | | run failed | | | {expected:+.3f} | |")
            continue
        for channel, cutoff, held_cutoff in zip("IQ", found[start][1], held[start, end]):
            move = 100 * (held_cutoff / cutoff - 1)
            lines.append(f"| {start} | {end} | {found[start][0]} | {channel} | {cutoff:.4f} | {held_cutoff:.4f} | "
                         f"{move:+.3f} | {expected:+.3f} | {abs(move) - abs(expected):+.3f} |")

    lines += ["", "## Runs that failed", ""]
    if failed:
        lines += ["| run | reason |", "|---|---|"] + [f"| {run} | {reason} |" for run, reason in failed]
    else:
        lines.append("None: every run printed its figures.")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return len(failed)


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("crossed-config")
    config.add_argument("output", type=pathlib.Path)
    crossed = commands.add_parser("crossed-summary")
    crossed.add_argument("config", type=pathlib.Path)
    crossed.add_argument("run", type=pathlib.Path)
    crossed.add_argument("crossings")
    crossed.add_argument("benches")
    crossed.add_argument("output", type=pathlib.Path)
    mismatch = commands.add_parser("mismatch-summary")
    mismatch.add_argument("run", type=pathlib.Path)
    mismatch.add_argument("samples", type=int)
    mismatch.add_argument("output", type=pathlib.Path)
    drift = commands.add_parser("drift-config")
    drift.add_argument("output", type=pathlib.Path)
    held = commands.add_parser("drift-held")
    held.add_argument("config", type=pathlib.Path)
    held.add_argument("found", type=pathlib.Path)
    held.add_argument("output", type=pathlib.Path)
    summary = commands.add_parser("drift-summary")
    summary.add_argument("folder", type=pathlib.Path)
    summary.add_argument("output", type=pathlib.Path)
    arguments = parser.parse_args()

    if arguments.command == "crossed-config":
        crossed_config(ROOT / "benches/crossed/corners.toml", ROOT / "signoff/illtrim.toml", arguments.output)
        return 0
    if arguments.command == "drift-config":
        drift_config(ROOT / "signoff/illtrim.toml", arguments.output)
        return 0
    if arguments.command == "drift-held":
        held_config(arguments.config, ROOT / "signoff/illtrim.toml", arguments.found, arguments.output)
        return 0
    if arguments.command == "crossed-summary":
        failures = crossed_summary(arguments.config, arguments.run, arguments.crossings.split(","),
                                   arguments.benches.split(), arguments.output)
    elif arguments.command == "drift-summary":
        failures = drift_summary(arguments.folder, arguments.output)
    else:
        failures = mismatch_summary(arguments.run, arguments.samples, ROOT / "signoff/illtrim.limits.toml",
                                    arguments.output)
    print(arguments.output.read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        sys.exit(1)
