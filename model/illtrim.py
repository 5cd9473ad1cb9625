"""Calibrated cutoff, its error budget, noise and image rejection of one corner's parameters."""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from . import calibration, replica
from .filter import BOLTZMANN, Channel, f3db
from .ota import Ota

V_REF = calibration.V_REF
PERIOD = 1 / calibration.CLOCK_HZ
TARGET_HZ = 10e6
IMAGE_HZ = 1.75e6
NOISE_BAND_HZ = (0.1e6, 10e6)
IMAGE_DRAWS = 10000
BUDGET_DRAWS = 2000
SEED = 1
SPECIFICATION_PCT = 4.0
PROJECT_PCT = 2.5
# the comparator's mismatch row holds its offset's sigma to this, and the model takes the bound
COMPARATOR_OFFSET_SIGMA_V = 0.54e-3
# threshold divider units are a quarter of the filter unit's length
DIVIDER_UNIT_AREA_RATIO = 0.25
IDEAL_OTA = Ota(a0=1e7, gbw_hz=1e14, second_pole_hz=math.inf, noise_white=0.0)


def replica_resistance(parameters, switch=True):
    return 3 * parameters.r_unit + (parameters.r_switch if switch else 0.0)


def search(parameters, ota=None, offset=None, switch=True, lead=True):
    """Code and bit trials of the search, each trial judged on the replica's ramp."""
    ota = parameters.ota if ota is None else ota
    offset = parameters.comparator_offset_v if offset is None else offset
    resistance = replica_resistance(parameters, switch)

    def decide(code):
        return replica_ramp(parameters, code, ota, resistance, lead) > calibration.THRESHOLD_RATIO * V_REF + offset

    return calibration.search(decide)


def replica_ramp(parameters, code, ota, resistance, lead=True):
    c = parameters.bank(code)
    return replica.ramp(V_REF, PERIOD, resistance, c, ota, parameters.node(code) - c,
                        parameters.r_lead if lead else 0.0, parameters.gate(code))


def channel(parameters, code, ota=None, lead=True):
    """Every stage is the same drawn core, so each carries the bank's, the summing node's and the
    lead's capacitance and resistance of the code."""
    c = parameters.bank(code)
    c_node = parameters.node(code) - c
    c_gate = parameters.gate(code)
    r = parameters.r_unit
    return Channel(r_in=parameters.r_in, r_feedback=parameters.r_feedback, r_2=r, r_q=r, r_3=r, r_4=r, c_1=c, c_2=c, c_3=c,
                   ota=parameters.ota if ota is None else ota, c_node_1=c_node, c_node_2=c_node, c_node_3=c_node,
                   r_lead=parameters.r_lead if lead else 0.0, c_gate_1=c_gate, c_gate_2=c_gate, c_gate_3=c_gate,
                   r_pad=2 * r)


def calibrated_cutoff(parameters):
    code, trials = search(parameters)
    return code, trials, f3db(channel(parameters, code))


def passband_gain(parameters, code):
    return abs(channel(parameters, code).response([100e3])[0])


def noise_uvrms(parameters, code, points=400):
    """Output noise over the band, referred to the input by the gain at 100 kHz."""
    chan = channel(parameters, code)
    freq = np.geomspace(*NOISE_BAND_HZ, points)
    density = chan.noise_density(freq, parameters.temperature_k)
    power = np.trapezoid(density ** 2, freq)
    return math.sqrt(power) / passband_gain(parameters, code) * 1e6


def decision_hz(ratio):
    """Cutoff 1/(2 pi RC) of the RC whose ideal ramp equals `ratio` times V_ref."""
    return 3 * ratio / (2 * math.pi * PERIOD)


@dataclass(frozen=True)
class BudgetLine:
    """Cutoff error in percent: its range and its parts. A part is a number for a systematic
    shift or an array of draws for a random one."""
    low: float
    high: float
    parts: dict


def _percent(ratio):
    return 100 * math.log(ratio)


def _random_line(parts):
    total = sum(parts.values())
    mean, sigma = float(np.mean(total)), float(np.std(total))
    return BudgetLine(mean - 3 * sigma, mean + 3 * sigma, parts)


def budget(parameters, code, draws=BUDGET_DRAWS, seed=SEED):
    """Cutoff error lines in percent of the target, and their sum.

    Every figure is 100 ln of a cutoff ratio, so the decision's 18 % and the filter's -16 % add
    up to the cutoff that the model calibrates to. The code step line holds the decision's place:
    the ideal search ends between the decision and one step above it. Each other line is the shift
    that its effects alone give at the code found.
    """
    k = calibration.THRESHOLD_RATIO
    rng = np.random.default_rng(seed)
    c = parameters.bank(code)
    lines = {}

    decision = decision_hz(k)
    ideal_code, _ = search(parameters, ota=IDEAL_OTA, offset=0.0, switch=False, lead=False)
    above = min(ideal_code + 1, calibration.CODES - 1)
    step = parameters.bank(above) / parameters.bank(above - 1)
    ideal_cutoff = 1 / (2 * math.pi * parameters.r_unit * parameters.bank(ideal_code))
    lines["code step"] = BudgetLine(_percent(decision / TARGET_HZ), _percent(decision * step / TARGET_HZ),
                                    {"decision": _percent(decision / TARGET_HZ),
                                     f"ideal search's code {ideal_code}": _percent(ideal_cutoff / TARGET_HZ)})

    # offsets: the comparator's adds to the threshold, the replica OTA's takes from the reference
    offset = parameters.comparator_offset_v + rng.normal(0, COMPARATOR_OFFSET_SIGMA_V, draws)
    random = {"comparator offset after auto-zero": offset / (k * V_REF) * 100,
              "replica OTA offset": rng.normal(0, parameters.ota_offset_sigma_v, draws) / V_REF * 100}

    # replica against filter: the replica's three units and bank against each filter stage's own
    units = calibration.FIXED_UNITS + code
    c_sigma = parameters.c_unit_sigma / parameters.c_unit / math.sqrt(units)
    r_sigma = parameters.r_unit_sigma / parameters.r_unit
    replica_rc = ((1 + rng.normal(0, r_sigma / math.sqrt(6), draws))
                  * (1 + rng.normal(0, c_sigma / math.sqrt(2), draws)))
    random["replica against filter R and C"] = (_filter_draws(parameters, code, rng, draws, c_sigma) * replica_rc
                                                - 1) * 100

    # kT/C at the auto-zero and at the strobe on both bank halves, and the 3R's noise over the window
    kt = BOLTZMANN * parameters.temperature_k
    sampled = 4 * kt / c
    integrated = 2 * (4 * kt / (3 * parameters.r_unit)) * PERIOD / 2 / c ** 2
    random["noise"] = rng.normal(0, math.sqrt(sampled + integrated) / (k * V_REF) * 100, draws)
    lines["random, 3 sigma"] = _random_line(random)

    # the ramp falls short by the OTA's error, so the search settles on a smaller C
    resistance = 3 * parameters.r_unit
    replica_shift = replica.ideal_ramp(V_REF, PERIOD, resistance, c) / replica_ramp(parameters, code, parameters.ota,
                                                                                     resistance)
    filter_shift = f3db(channel(parameters, code)) / f3db(channel(parameters, code, IDEAL_OTA, lead=False))
    switch_shift = 1 + parameters.r_switch / resistance
    systematic = replica_shift * filter_shift * switch_shift
    lines["systematic, replica against filter"] = BudgetLine(
        _percent(systematic), _percent(systematic),
        {"replica OTA gain and GBW": _percent(replica_shift),
         "filter OTAs and lead": _percent(filter_shift),
         "OTA gain and GBW after calibration": _percent(replica_shift * filter_shift),
         "steering switch resistance": _percent(switch_shift)})

    unit_sigma = DIVIDER_UNIT_AREA_RATIO ** -0.5 * r_sigma
    outer, inner, _ = calibration.DIVIDER_UNITS
    middle = rng.normal(0, unit_sigma / math.sqrt(inner), draws)
    ends = rng.normal(0, unit_sigma / math.sqrt(sum(calibration.DIVIDER_UNITS) - inner), draws)
    divider = {"divider": (1 - k) * (middle - ends) * 100}
    lines["window, divider, reference, charge injection"] = _random_line(divider)

    lines["sum"] = BudgetLine(sum(line.low for line in lines.values()), sum(line.high for line in lines.values()), {})
    return lines


def _filter_draws(parameters, code, rng, draws, c_sigma):
    """Cutoff of a channel with every resistor pair and bank drawn, over the nominal one. One lead
    draw stands for all three stages, which overstates its small share."""
    base = channel(parameters, code)
    r_sigmas = {"r_feedback": parameters.r_feedback_sigma / parameters.r_feedback,
                **{name: parameters.r_unit_sigma / parameters.r_unit for name in ("r_2", "r_q", "r_3", "r_4", "r_pad")}}
    if parameters.r_lead > 0:
        r_sigmas["r_lead"] = parameters.r_lead_sigma / parameters.r_lead
    drawn = dataclasses.replace(
        base,
        **{name: getattr(base, name) * (1 + rng.normal(0, sigma / math.sqrt(2), draws))
           for name, sigma in r_sigmas.items()},
        **{name: getattr(base, name) * (1 + rng.normal(0, c_sigma / math.sqrt(2), draws))
           for name in ("c_1", "c_2", "c_3")})
    return f3db_draws(drawn) / f3db(base)


def f3db_draws(drawn, reference=100e3, points=801):
    """-3 dB frequency of every draw, from a fine grid between 1 and 100 MHz in log frequency."""
    level = 20 * np.log10(np.abs(drawn.response_at(reference))) - 10 * math.log10(2)
    grid = np.geomspace(1e6, 100e6, points)
    magnitude = np.stack([20 * np.log10(np.abs(drawn.response_at(f))) for f in grid], axis=-1)
    below = magnitude < level[:, None]
    if not np.all(below[:, -1]) or np.any(below[:, 0]):
        raise ValueError("a drawn channel's -3 dB point lies outside 1 to 100 MHz")
    index = np.argmax(below, axis=1)
    rows = np.arange(len(index))
    upper, lower = magnitude[rows, index - 1], magnitude[rows, index]
    fraction = (upper - level) / (upper - lower)
    logs = np.log10(grid)
    return 10 ** (logs[index - 1] + fraction * (logs[index] - logs[index - 1]))


def image_rejection(parameters, code, draws=IMAGE_DRAWS, seed=SEED, area=None):
    """Image rejection at 1.75 MHz of I/Q pairs drawn over R and C mismatch, in dB.

    A pair's differential value is the mean of its two sides, so its sigma is the device's
    over root two. A bank of n units has the unit's relative sigma over root n. `area` scales
    the area of named elements (r_in, r_feedback, ...), whose sigma then falls as its root.
    """
    rng = np.random.default_rng(seed)
    base = channel(parameters, code)
    units = calibration.FIXED_UNITS + code
    sigmas = {
        "r_in": parameters.r_in_sigma / parameters.r_in,
        "r_feedback": parameters.r_feedback_sigma / parameters.r_feedback,
        **{name: parameters.r_unit_sigma / parameters.r_unit for name in ("r_2", "r_q", "r_3", "r_4", "r_pad")},
        **{name: parameters.c_unit_sigma / parameters.c_unit / math.sqrt(units) for name in ("c_1", "c_2", "c_3")},
    }

    for name, factor in (area or {}).items():
        sigmas[name] /= math.sqrt(factor)

    def drawn():
        return dataclasses.replace(base, **{
            name: getattr(base, name) * (1 + rng.normal(0, sigma / math.sqrt(2), draws))
            for name, sigma in sigmas.items()})

    h_i = drawn().response_at(IMAGE_HZ)
    h_q = drawn().response_at(IMAGE_HZ)
    return 20 * np.log10(np.abs(h_i + h_q) / np.abs(h_i - h_q))
