"""Figures taken from ngspice results: cutoff, gain, image rejection, noise, HD3, spurs, phase margin, cycles."""

import math
import pathlib
import re

import numpy as np


class MeasureError(ValueError):
    """A figure that cannot be made from the data given."""


def _series(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.shape != x.shape or x.size < 2:
        raise MeasureError(f"{name}: need two equal one-dimensional series of at least two points")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError(f"{name}: series holds nan or inf")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: abscissa is not strictly increasing")
    return x, y


def read_table(path, columns):
    """Read a wrdata file of `columns` named vectors: each vector comes as its own x, y pair."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: expected {2 * len(columns)} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: table holds nan or inf")
    table = {"x": data[:, 0]}
    for index, name in enumerate(columns):
        if not np.array_equal(data[:, 2 * index], data[:, 0]):
            raise MeasureError(f"{path}: vector {name} has its own abscissa")
        table[name] = data[:, 2 * index + 1]
    return table


# frequency response

def value_at(freq, h, f0):
    """Complex response at f0, interpolated in log frequency (magnitude in dB, unwrapped phase)."""
    freq, h = _series(freq, h, "value_at")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"value_at: {f0:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    h = np.asarray(h, dtype=complex)
    if np.any(h == 0):
        raise MeasureError("value_at: response has a zero")
    logf = np.log10(freq)
    magnitude = np.interp(math.log10(f0), logf, 20 * np.log10(np.abs(h)))
    phase = np.interp(math.log10(f0), logf, np.unwrap(np.angle(h)))
    return 10 ** (magnitude / 20) * np.exp(1j * phase)


def gain_db(freq, h, f0):
    return 20 * math.log10(abs(value_at(freq, h, f0)))


def f3db(freq, h, reference=100e3):
    """First frequency above `reference` where the gain falls 3.01 dB below its value there."""
    freq, h = _series(freq, h, "f3db")
    h = np.asarray(h, dtype=complex)
    level = gain_db(freq, h, reference) - 10 * math.log10(2)
    magnitude = 20 * np.log10(np.abs(h))
    logf = np.log10(freq)
    above = freq > reference
    indices = np.nonzero(above[1:] & (magnitude[1:] < level) & (magnitude[:-1] >= level))[0]
    if indices.size == 0:
        raise MeasureError("f3db: the response never falls 3 dB below its reference gain")
    i = indices[0]
    fraction = (level - magnitude[i]) / (magnitude[i + 1] - magnitude[i])
    return 10 ** (logf[i] + fraction * (logf[i + 1] - logf[i]))


def shape_departure_db(freq, h, reference=100e3, low=0.1e6):
    """Frequencies from `low` to the -3 dB point and the response's departure there, in dB, from the
    third-order Butterworth of the same gain at `reference` and the same -3 dB point."""
    freq, h = _series(freq, h, "shape_db")
    h = np.asarray(h, dtype=complex)
    cutoff = f3db(freq, h, reference)
    if not reference <= low < cutoff:
        raise MeasureError(f"shape_db: {low:g} Hz lies outside {reference:g} Hz to the -3 dB point")
    band = (freq >= low) & (freq <= cutoff)
    if not np.any(band):
        raise MeasureError("shape_db: no point between the lower edge and the -3 dB point")
    corner = (cutoff ** 6 - 2 * reference ** 6) ** (1 / 6)
    ideal = 10 * np.log10((1 + (reference / corner) ** 6) / (1 + (freq[band] / corner) ** 6))
    return freq[band], 20 * np.log10(np.abs(h[band])) - gain_db(freq, h, reference) - ideal


def shape_db(freq, h, reference=100e3, low=0.1e6):
    """Largest departure of the response from its ideal Butterworth, as shape_departure_db gives it."""
    return float(np.max(np.abs(shape_departure_db(freq, h, reference, low)[1])))


def image_rejection_db(response):
    """Image rejection of an I/Q pair for a quadrature input, from its 2 x 2 response at one frequency.

    response[a][b] is output a for input b driven alone (0 is I, 1 is Q), crosstalk included.
    For a tone at +f or -f (Q = +sin or -sin) the wanted and image sidebands go as
    |h_ii + h_qq + js(h_qi - h_iq)| and |h_ii - h_qq - js(h_iq + h_qi)| with s = +1 or -1,
    and the worse of the two is returned. No image at all means that no mismatch acted, so that fails.
    """
    try:
        h = np.asarray(response, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"image_rejection_db: {error}") from error
    if h.shape != (2, 2):
        raise MeasureError(f"image_rejection_db: need a 2 x 2 response, got shape {h.shape}")
    if not np.all(np.isfinite(h)) or h[0, 0] == 0 or h[1, 1] == 0:
        raise MeasureError("image_rejection_db: a response is zero or not finite")
    sides = [(abs(h[0, 0] + h[1, 1] + 1j * s * (h[1, 0] - h[0, 1])),
              abs(h[0, 0] - h[1, 1] - 1j * s * (h[0, 1] + h[1, 0]))) for s in (1, -1)]
    rejections = [20 * math.log10(wanted / image) for wanted, image in sides if image > 1e-12 * wanted]
    if not rejections:
        raise MeasureError("image_rejection_db: I and Q are identical and uncoupled")
    return min(rejections)


def input_noise_uvrms(freq, density, gain, f_low=0.1e6, f_high=10e6):
    """Output noise density (V/rtHz) integrated over f_low..f_high, referred to the input by `gain` (V/V)."""
    freq, density = _series(freq, density, "input_noise_uvrms")
    density = np.asarray(density, dtype=float)
    if gain <= 0 or not math.isfinite(gain):
        raise MeasureError("input_noise_uvrms: gain must be positive")
    if np.any(density < 0):
        raise MeasureError("input_noise_uvrms: negative noise density")
    if freq[0] > f_low or freq[-1] < f_high:
        raise MeasureError(f"input_noise_uvrms: data span {freq[0]:g} to {freq[-1]:g} Hz misses the band")
    inside = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inside], [f_high]))
    power = np.interp(grid, freq, density ** 2)
    total = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    return math.sqrt(total) / gain * 1e6


# transient

def _uniform_periods(t, v, f0, periods):
    t, v = _series(t, v, "transient")
    v = np.asarray(v, dtype=float)
    span = periods / f0
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError(f"transient: {t[-1] - t[0]:g} s holds fewer than {periods} periods")
    points = 64 * periods
    grid = t[-1] - span + np.arange(points) * span / points
    return np.interp(grid, t, v), points


def tone(t, v, f0, periods, harmonic=1):
    """Complex amplitude of harmonic `harmonic` of f0 over the last `periods` periods."""
    samples, points = _uniform_periods(t, v, f0, periods)
    if harmonic * periods >= points // 2:
        raise MeasureError("tone: harmonic above the resampled Nyquist frequency")
    spectrum = np.fft.rfft(samples) / points * 2
    return spectrum[harmonic * periods]


def hd3_dbc(t, v, f0, periods):
    fundamental = abs(tone(t, v, f0, periods, 1))
    third = abs(tone(t, v, f0, periods, 3))
    if fundamental == 0:
        raise MeasureError("hd3_dbc: no fundamental")
    return 20 * math.log10(max(third, 1e-30) / fundamental)


def spur_dbc(t, v, f0, periods, highest=9):
    """Largest of harmonics 2 to `highest` against the fundamental, in dBc, and its order."""
    if highest < 2:
        raise MeasureError("spur_dbc: no harmonic from 2 up to the highest")
    fundamental = abs(tone(t, v, f0, periods, 1))
    if fundamental == 0:
        raise MeasureError("spur_dbc: no fundamental")
    levels = {order: abs(tone(t, v, f0, periods, order)) for order in range(2, highest + 1)}
    order = max(levels, key=levels.get)
    return 20 * math.log10(max(levels[order], 1e-30) / fundamental), order


def average(t, y, t_start, t_stop):
    t, y = _series(t, y, "average")
    y = np.asarray(y, dtype=float)
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise MeasureError("average: window lies outside the data")
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(grid, t, y)
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (t_stop - t_start)


def rising_edges(t, v, threshold):
    """Times where v crosses threshold upwards, interpolated."""
    t, v = _series(t, v, "rising_edges")
    v = np.asarray(v, dtype=float)
    indices = np.nonzero((v[:-1] < threshold) & (v[1:] >= threshold))[0]
    fraction = (threshold - v[indices]) / (v[indices + 1] - v[indices])
    return t[indices] + fraction * (t[indices + 1] - t[indices])


def calibration_cycles(t, clk, rst_n, done, strobe, threshold, bits=6):
    """Rising clock edges from reset release up to and including the one that raised done.

    Counted only if done rises after the `bits`-th strobe: a done that comes
    without a full search has no cycle count.
    """
    release = rising_edges(t, rst_n, threshold)
    if release.size == 0:
        raise MeasureError("calibration_cycles: reset is never released")
    release = release[-1]
    finish = rising_edges(t, done, threshold)
    finish = finish[finish > release]
    if finish.size == 0:
        raise MeasureError("calibration_cycles: done never rises after reset release")
    finish = finish[0]
    strobes = rising_edges(t, strobe, threshold)
    strobes = strobes[(strobes > release) & (strobes < finish)]
    if strobes.size < bits:
        raise MeasureError(f"calibration_cycles: done rose after {strobes.size} strobes, not {bits}")
    edges = rising_edges(t, clk, threshold)
    return int(np.count_nonzero((edges > release) & (edges <= finish)))


def falling_edges(t, v, threshold):
    return rising_edges(t, -np.asarray(v, dtype=float), -threshold)


def bit_trials(t, ramp, az, share, strobe, cmp, threshold):
    """Start level, swing and decision of every bit trial of a calibration, one a strobe.

    The start is the differential ramp where az last fell before the strobe, the swing its change
    up to the strobe, as the comparator sees it, and the decision cmp (1 or 0) midway between the
    strobe's fall and the next strobe. A share edge must lie between the start and the strobe.
    """
    t, ramp = _series(t, ramp, "bit_trials")
    ramp = np.asarray(ramp, dtype=float)
    starts = falling_edges(t, az, threshold)
    shares = rising_edges(t, share, threshold)
    strobes = rising_edges(t, strobe, threshold)
    strobe_ends = falling_edges(t, strobe, threshold)
    if strobes.size == 0:
        raise MeasureError("bit_trials: no strobe")
    trials = []
    for index, fire in enumerate(strobes):
        following = strobes[index + 1] if index + 1 < strobes.size else t[-1]
        start = starts[starts < fire]
        if start.size == 0:
            raise MeasureError(f"bit_trials: no auto-zero before strobe {index}")
        end = shares[(shares > start[-1]) & (shares < fire)]
        release = strobe_ends[(strobe_ends > fire) & (strobe_ends < following)]
        if end.size != 1 or release.size != 1:
            raise MeasureError(f"bit_trials: strobe {index} lacks one share before it or its own fall")
        level = np.interp(start[-1], t, ramp)
        swing = np.interp(fire, t, ramp) - level
        decision = int(np.interp((release[0] + following) / 2, t, cmp) > threshold)
        trials.append((level, swing, decision))
    return trials


# loop gain

def phase_margin_deg(freq, loop_gain):
    """Phase margin of a return ratio T (T positive and large at low frequency)."""
    freq, loop_gain = _series(freq, loop_gain, "phase_margin_deg")
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError("phase_margin_deg: loop gain is below one at the lowest frequency")
    if abs(phase[0]) > 90:
        raise MeasureError(f"phase_margin_deg: low-frequency phase {phase[0]:.0f} deg, sign of T is wrong")
    indices = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if indices.size == 0:
        raise MeasureError("phase_margin_deg: loop gain never falls through one")
    i = indices[0]
    logf = np.log10(freq)
    db = 20 * np.log10(magnitude)
    fraction = db[i] / (db[i] - db[i + 1])
    crossing_phase = phase[i] + fraction * (phase[i + 1] - phase[i])
    if crossing_phase > 0:
        # the phase has risen past zero on its way down: T is no return ratio of one loop
        raise MeasureError(f"phase_margin_deg: phase {crossing_phase:.0f} deg at the crossing, above zero")
    return 180 + crossing_phase, 10 ** (logf[i] + fraction * (logf[i + 1] - logf[i]))


# capacitor bank

def read_bank(path, codes=64):
    """Capacitance of each bank at every code, from lines 'code C1 C2 ...' under a header
    'code NAME1 NAME2 ...'. Codes must run from 0 in order, every value finite and positive."""
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not lines or lines[0][0] != "code" or len(lines[0]) < 2:
        raise MeasureError(f"{path}: no header 'code' and bank names")
    names = lines[0][1:]
    rows = lines[1:]
    if len(rows) != codes:
        raise MeasureError(f"{path}: expected {codes} codes, found {len(rows)}")
    values = np.empty((codes, len(names)))
    for code, row in enumerate(rows):
        if len(row) != len(names) + 1 or row[0] != str(code):
            raise MeasureError(f"{path}: line of code {code} reads {' '.join(row)!r}")
        try:
            values[code] = [float(field) for field in row[1:]]
        except ValueError as error:
            raise MeasureError(f"{path}: code {code}: {error}") from error
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"{path}: a capacitance is not finite or not positive")
    return {name: values[:, index] for index, name in enumerate(names)}


def _bank(capacitance):
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.ndim != 1 or capacitance.size < 2 or not np.all(np.isfinite(capacitance)):
        raise MeasureError("bank: need two or more finite capacitances, one a code")
    unit = (capacitance[-1] - capacitance[0]) / (capacitance.size - 1)
    if not unit > 0:
        raise MeasureError("bank: the last code's capacitance is not above the first's")
    return capacitance, unit


def bank_steps(capacitance):
    """Steps between adjacent codes, in units of the mean step from the first code to the last."""
    capacitance, unit = _bank(capacitance)
    return np.diff(capacitance) / unit


def bank_dnl_lsb(capacitance):
    return float(np.max(np.abs(bank_steps(capacitance) - 1)))


def bank_inl_lsb(capacitance):
    """Largest distance from the line through the first and last codes, in units."""
    capacitance, unit = _bank(capacitance)
    line = capacitance[0] + unit * np.arange(capacitance.size)
    return float(np.max(np.abs(capacitance - line)) / unit)


def bank_falls(capacitance):
    return int(np.count_nonzero(bank_steps(capacitance) < 0))


# printed figures

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(?=\s|$)")


def read_figures(path):
    """Figures printed as 'name = number' in a bench's log, each name with its values in order.

    A line 'name = ' followed by anything but a number is a figure that failed, so it fails here.
    """
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        number = _NUMBER.match(match.group(2))
        if not number:
            raise MeasureError(f"{path}: figure {match.group(1)} has no number: {line.strip()!r}")
        value = float(number.group(0))
        if not math.isfinite(value):
            raise MeasureError(f"{path}: figure {match.group(1)} is not finite")
        figures.setdefault(match.group(1), []).append(value)
    return figures


def farthest(values, target):
    """The value farthest from target, on either side."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("farthest: need one or more finite values")
    return float(values[np.argmax(np.abs(values - target))])


def share_at_least(values, limit):
    """Fraction of values at or above limit."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("share_at_least: need one or more finite values")
    return float(np.count_nonzero(values >= limit)) / values.size
