"""Records run outside CI: the crossed corners and the long mismatch run of the trim testbench."""

import argparse
import pathlib
import re
import sys
import tomllib

import numpy as np

from measure import MeasureError, farthest, read_figures, share_at_least

ROOT = pathlib.Path(__file__).resolve().parents[1]
KEPT_TABLES = {"library", "cell", "spice", "vars", "bench"}
NOMINAL_CUTOFF_MHZ = 10.0


class RecordError(RuntimeError):
    pass


def crossed_config(corners, source, output):
    """corners.toml followed by the library, spice settings and benches of the sign-off configuration."""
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
    output.write_text(corners.read_text() + f"\n# from {source.relative_to(ROOT)}\n" + "\n".join(blocks) + "\n")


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
    arguments = parser.parse_args()

    if arguments.command == "crossed-config":
        crossed_config(ROOT / "benches/crossed/corners.toml", ROOT / "signoff/illtrim.toml", arguments.output)
        return 0
    if arguments.command == "crossed-summary":
        failures = crossed_summary(arguments.config, arguments.run, arguments.crossings.split(","),
                                   arguments.benches.split(), arguments.output)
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
