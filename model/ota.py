"""Two-pole OTA with a zero: A(s) = A0 (1 + s/z) / ((1 + s/p1) (1 + s/p2)), and its input noise density."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Ota:
    a0: float
    gbw_hz: float
    second_pole_hz: float
    noise_white: float
    flicker_corner_hz: float = 0.0
    zero_hz: float = math.inf

    @property
    def first_pole_hz(self):
        return self.gbw_hz / self.a0

    def gain(self, s):
        return (self.a0 * (1 + s / (2 * math.pi * self.zero_hz))
                / ((1 + s / (2 * math.pi * self.first_pole_hz)) * (1 + s / (2 * math.pi * self.second_pole_hz))))

    def noise_density(self, f):
        """Input-referred density in V/rtHz: white floor with a 1/f rise below the corner."""
        f = np.asarray(f, dtype=float)
        return self.noise_white * np.sqrt(1 + self.flicker_corner_hz / f)


def fit(freq, response, low=1e3, high=10e6):
    """A0 at `low`, then GBW and either the second pole or the zero from 1/A at `high`.

    For the OTA above, 1/A(jw) is close to 1/A0 + jw/wu - w^2/(wu p2) + w^2/(wu z), so the imaginary
    part gives wu and the real part's departure from 1/A0 gives the net of p2 and z. A fall below
    1/A0 is a phase lag, taken as the second pole with the zero out of the band. A rise above it is
    a phase advance (the nulling resistor's zero ahead of the second pole), taken as the zero with
    the second pole out of the band.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size < 2 or not freq[0] <= low < high <= freq[-1]:
        raise ValueError("ota response does not span the fit frequencies")
    logf = np.log10(freq)
    a0 = float(np.interp(math.log10(low), logf, np.abs(response)))
    magnitude = np.interp(math.log10(high), logf, np.abs(response))
    phase = np.interp(math.log10(high), logf, np.unwrap(np.angle(response)))
    inverse = np.exp(-1j * phase) / magnitude
    omega = 2 * math.pi * high
    if inverse.imag <= 0 or a0 <= 1:
        raise ValueError(f"ota response at {high:g} Hz is not an integrator's")
    unity = omega / inverse.imag
    excess = 1 / a0 - inverse.real
    second = omega ** 2 / (unity * excess) / (2 * math.pi) if excess > 0 else math.inf
    zero = omega ** 2 / (unity * -excess) / (2 * math.pi) if excess < 0 else math.inf
    return a0, unity / (2 * math.pi), second, zero


def referred_to_input(output_density, gain, feedback):
    """Input noise density of an OTA whose output density is measured in a loop of feedback factor
    beta: v_out = A e / (1 + A beta), so e = |v_out| |1 + A beta| / |A|."""
    return abs(output_density) * abs(1 + gain * feedback) / abs(gain)


def fit_noise(f_low, density_low, f_high, density_high):
    """White floor and 1/f corner from densities at two frequencies (V/rtHz)."""
    if not 0 < f_low < f_high or density_low <= 0 or density_high <= 0:
        raise ValueError("noise fit needs two positive densities at rising frequencies")
    ratio = (density_low / density_high) ** 2
    # d^2 = w^2 (1 + fc/f), so ratio = (1 + fc/f_low) / (1 + fc/f_high)
    corner = max((ratio - 1) / (1 / f_low - ratio / f_high), 0.0)
    white = density_high / math.sqrt(1 + corner / f_high)
    return white, corner
