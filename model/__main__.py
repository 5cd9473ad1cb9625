"""python3 -m model PARAMETERS.json: the model's figures for one corner's block parameters."""

import sys

import numpy as np

from . import illtrim
from .parameters import ParameterError, load


def report(parameters):
    code, trials, cutoff = illtrim.calibrated_cutoff(parameters)
    rejection = illtrim.image_rejection(parameters, code)
    lines = [
        f"model_code = {code}",
        f"model trials (code:kept): {' '.join(f'{trial}:{int(kept)}' for trial, kept in trials)}",
        f"model_f3db_mhz = {cutoff / 1e6:.6g}",
        f"model_gain_db = {20 * np.log10(illtrim.passband_gain(parameters, code)):.6g}",
        f"model_noise_uvrms = {illtrim.noise_uvrms(parameters, code):.6g}",
        f"model_irr_median_db = {np.median(rejection):.6g}",
        f"model_irr_yield_40db = {np.mean(rejection >= 40):.6g}",
        f"model_irr_yield_50db = {np.mean(rejection >= 50):.6g}",
    ]
    for line, value in illtrim.budget(parameters, code).items():
        if isinstance(value, tuple):
            lines.append(f"budget {line}: mean {value[0]:+.3f} %, sigma {value[1]:.3f} %")
        else:
            lines.append(f"budget {line}: {value:+.3f} %")
    return code, cutoff, rejection, lines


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
