"""python3 -m model PARAMETERS.json: the model's figures for one corner's block parameters."""

import sys

import numpy as np

from . import illtrim
from .filter import departure_db
from .parameters import ParameterError, load


def report(parameters):
    code, trials, cutoff = illtrim.calibrated_cutoff(parameters)
    rejection = illtrim.image_rejection(parameters, code)
    _, departure = departure_db(illtrim.channel(parameters, code))
    lines = [
        f"model_code = {code}",
        f"model trials (code:kept): {' '.join(f'{trial}:{int(kept)}' for trial, kept in trials)}",
        f"model_f3db_mhz = {cutoff / 1e6:.6g}",
        f"model_shape_db = {np.max(np.abs(departure)):.4g}",
        f"model shape from 0.1 MHz to the -3 dB point: {departure.max():+.3f} to {departure.min():+.3f} dB",
        f"model_gain_db = {20 * np.log10(illtrim.passband_gain(parameters, code)):.6g}",
        f"model_noise_uvrms = {illtrim.noise_uvrms(parameters, code):.6g}",
        f"model_irr_median_db = {np.median(rejection):.6g}",
        f"model_irr_yield_40db = {np.mean(rejection >= 40):.6g}",
        f"model_irr_yield_50db = {np.mean(rejection >= 50):.6g}",
    ]
    lines += budget_lines(illtrim.budget(parameters, code))
    return code, cutoff, rejection, lines


def budget_lines(budget):
    lines = []
    for name, line in budget.items():
        if name == "sum":
            lines.append(f"budget sum: {line.low:+.2f} to {line.high:+.2f} % against ±{illtrim.SPECIFICATION_PCT:g} % "
                         f"(specification) and ±{illtrim.PROJECT_PCT:g} % (project)")
            continue
        if line.low == line.high:
            lines.append(f"budget {name}: {line.low:+.2f} %")
        else:
            lines.append(f"budget {name}: {line.low:+.2f} to {line.high:+.2f} %")
        for part, value in line.parts.items():
            if np.ndim(value):
                lines.append(f"budget   {part}: mean {np.mean(value):+.3f} %, sigma {np.std(value):.3f} %")
            else:
                lines.append(f"budget   {part}: {value:+.3f} %")
    return lines


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m model PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        parameters = load(argv[0])
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(parameters)[3]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
