"""Third-order channel from its node equations: lossy integrator, then a Tow-Thomas biquad.

Differential half circuit. Each integrator has a summing node x and an inverted output u = -A(s) x,
the banks and local resistors run from u back to x, and the stages pass on -u through the
crossed input resistors. The channel's output is -u3.

A bank of feedback capacitance C_fb to its own output and C_x to the other output gives
s (C_fb + C_x) x - s (C_fb - C_x) u at its summing node. The channel's c is the bank's C_fb - C_x,
and c_node is the rest of the node's own capacitance: 2 C_x, plates and wiring to ground and the
OTA's input.

The phase lead is a resistor R_z between the summing node x and the bank's own plates. c_gate is
the part of c_node on x's side (the OTA's input and its wiring), and c_bank = c_node - c_gate sits
with the bank behind R_z. With tau = R_z (c + c_bank) the bank's branch then gives
s (c + c_bank) x / (1 + s tau) - s c u / (1 + s tau), and c_gate stays as s c_gate x.
"""

import math
from dataclasses import dataclass

import numpy as np

from .ota import Ota

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Channel:
    r_in: float
    r_feedback: float
    r_2: float
    r_q: float
    r_3: float
    r_4: float
    c_1: float
    c_2: float
    c_3: float
    ota: Ota
    r_source: float = 50.0
    c_node_1: float = 0.0
    c_node_2: float = 0.0
    c_node_3: float = 0.0
    r_lead: float = 0.0
    c_gate_1: float = 0.0
    c_gate_2: float = 0.0
    c_gate_3: float = 0.0
    r_pad: float = math.inf

    def resistors(self):
        """Each resistor pair as (name, value, summing node, node at its far end). The pad on
        Tow-Thomas B's summing node ends on the common mode, an AC ground."""
        pairs = [
            ("r_in", self.r_in + self.r_source, 0, "in"),
            ("r_feedback", self.r_feedback, 0, ("u", 0)),
            ("r_2", self.r_2, 1, ("-u", 0)),
            ("r_q", self.r_q, 1, ("u", 1)),
            ("r_4", self.r_4, 1, ("u", 2)),
            ("r_3", self.r_3, 2, ("-u", 1)),
        ]
        if np.all(np.isfinite(self.r_pad)):
            pairs.append(("r_pad", self.r_pad, 2, "vcm"))
        return pairs

    def capacitors(self):
        return [self.c_1, self.c_2, self.c_3]

    def node_capacitors(self):
        return [self.c_node_1, self.c_node_2, self.c_node_3]

    def gate_capacitors(self):
        return [self.c_gate_1, self.c_gate_2, self.c_gate_3]

    def lead_factors(self, s):
        """Per stage, the bank side's capacitance c + c_bank and s tau / (1 + s tau), which the phase lead takes
        from each term of the bank's branch."""
        factors = []
        for c, c_node, c_gate in zip(self.capacitors(), self.node_capacitors(), self.gate_capacitors()):
            bank_side = np.asarray(c) + np.asarray(c_node) - np.asarray(c_gate)
            s_tau = s * self.r_lead * bank_side
            factors.append((bank_side, s_tau / (1 + s_tau)))
        return factors

    def system(self, s):
        """Matrix M and input column b of M [x1 x2 x3 u1 u2 u3] = b * v_in at one complex frequency.

        Element values may be arrays of draws; M then carries their shape ahead of its own.
        """
        shape = np.broadcast_shapes(*(np.shape(value) for value in
                                      [r for _, r, _, _ in self.resistors()] + self.capacitors()
                                      + self.node_capacitors() + self.gate_capacitors() + [self.r_lead]))
        m = np.zeros(shape + (6, 6), dtype=complex)
        b = np.zeros(shape + (6,), dtype=complex)
        for _, r, node, far in self.resistors():
            g = 1 / np.asarray(r)
            m[..., node, node] -= g
            if far == "in":
                b[..., node] -= g
            elif far != "vcm":
                sign, stage = far
                m[..., node, 3 + stage] += g if sign == "u" else -g
        # written as the terms without the phase lead less its share, so no lead gives the same matrix exactly
        for stage, (c, c_node, (bank_side, lead)) in enumerate(zip(self.capacitors(), self.node_capacitors(),
                                                                   self.lead_factors(s))):
            m[..., stage, stage] -= s * (np.asarray(c) + np.asarray(c_node)) - lead * s * bank_side
            m[..., stage, 3 + stage] += s * np.asarray(c) - lead * s * np.asarray(c)
        gain = self.ota.gain(s)
        for stage in range(3):
            m[..., 3 + stage, 3 + stage] = 1
            m[..., 3 + stage, stage] = gain
        return m, b

    def response_at(self, f):
        """Response at one frequency, for every draw that the element values hold."""
        m, b = self.system(2j * math.pi * f)
        return -np.linalg.solve(m, b[..., None])[..., 5, 0]

    def response(self, freq):
        """Differential output over differential input, including the 50 ohm source."""
        h = np.empty(len(freq), dtype=complex)
        for index, f in enumerate(freq):
            m, b = self.system(2j * math.pi * f)
            h[index] = -np.linalg.solve(m, b)[5]
        return h

    def noise_contributions(self, freq, temperature):
        """Output noise density (V/rtHz) of every resistor pair and every OTA, by name.

        A resistor pair injects a differential current of 2 * 4kT / R into its summing node; an
        OTA's differential input noise sits in series with its input, u = -A (x + e).
        The source's own 50 ohm pair counts, as it does in the transistor testbench.
        A phase lead pair's current reaches x through its bank as 2 * 4kT R_z |s (c + c_bank) / (1 + s tau)|^2.
        """
        kt4 = 4 * BOLTZMANN * temperature
        names = ([name for name, _, _, _ in self.resistors()] + [f"r_lead_{stage + 1}" for stage in range(3)]
                 + [f"ota_{stage + 1}" for stage in range(3)])
        power = {name: np.zeros(len(freq)) for name in names}
        for index, f in enumerate(freq):
            s = 2j * math.pi * f
            m, _ = self.system(s)
            output = -np.linalg.inv(m)[5]
            for name, r, node, _ in self.resistors():
                power[name][index] = abs(output[node]) ** 2 * 2 * kt4 / r
            for stage, (bank_side, _) in enumerate(self.lead_factors(s)):
                through = s * bank_side / (1 + s * self.r_lead * bank_side)
                power[f"r_lead_{stage + 1}"][index] = abs(output[stage]) ** 2 * 2 * kt4 * self.r_lead * abs(through) ** 2
            gain = self.ota.gain(2j * math.pi * f)
            density = self.ota.noise_density(f)
            for stage in range(3):
                power[f"ota_{stage + 1}"][index] = abs(output[3 + stage] * gain) ** 2 * density ** 2
        return {name: np.sqrt(value) for name, value in power.items()}

    def noise_density(self, freq, temperature):
        contributions = self.noise_contributions(freq, temperature)
        return np.sqrt(sum(density ** 2 for density in contributions.values()))


def butterworth_channel(r, c, gain_ratio, ota, r_source=50.0):
    """The nominal channel: every resistor R, every bank C, the gain in the lossy stage's Rin."""
    return Channel(r_in=r / gain_ratio - r_source, r_feedback=r, r_2=r, r_q=r, r_3=r, r_4=r,
                   c_1=c, c_2=c, c_3=c, ota=ota, r_source=r_source)


def f3db(channel, reference=100e3, low=1e6, high=100e6):
    """-3 dB frequency against the gain at `reference`, by bisection in log frequency."""
    level = abs(channel.response([reference])[0]) / math.sqrt(2)
    below, above = math.log10(low), math.log10(high)
    if abs(channel.response([low])[0]) < level or abs(channel.response([high])[0]) > level:
        raise ValueError("the -3 dB point lies outside the search range")
    for _ in range(60):
        middle = (below + above) / 2
        if abs(channel.response([10 ** middle])[0]) > level:
            below = middle
        else:
            above = middle
    return 10 ** ((below + above) / 2)


def butterworth_db(freq, cutoff, reference=100e3):
    """Third-order Butterworth in dB against its gain at `reference`, with its -3 dB point against
    that gain at `cutoff`."""
    corner = (cutoff ** 6 - 2 * reference ** 6) ** (1 / 6)
    freq = np.asarray(freq, dtype=float)
    return 10 * np.log10((1 + (reference / corner) ** 6) / (1 + (freq / corner) ** 6))


def departure_db(channel, reference=100e3, low=0.1e6, points=400):
    """Frequencies from `low` to the -3 dB point and the response's departure there, in dB, from the
    Butterworth of the same gain at `reference` and the same -3 dB point."""
    cutoff = f3db(channel, reference)
    freq = np.geomspace(low, cutoff, points)
    gain = 20 * np.log10(abs(channel.response([reference])[0]))
    return freq, 20 * np.log10(np.abs(channel.response(freq))) - gain - butterworth_db(freq, cutoff, reference)


def shape_db(channel, reference=100e3, low=0.1e6):
    return float(np.max(np.abs(departure_db(channel, reference, low)[1])))


def lead_split(low, high, f_low, f_high, r_lead):
    """OTA side's capacitance c_gate and bank side's c + c_bank of a summing node whose own capacitance
    reads `low` at f_low and `high` at f_high, with the OTA's outputs held.

    Such a node reads c_gate + C_t / (1 + (w R_z C_t)^2) with C_t = c + c_bank, so the fall between the
    two frequencies gives C_t, which bisection finds: the fall grows with C_t up to the capacitance
    at f_low.
    """
    if not (r_lead > 0 and 0 < f_low < f_high and high > 0):
        raise ValueError("lead split needs a phase lead, two rising frequencies and a positive capacitance")

    def reading(bank_side, f):
        return bank_side / (1 + (2 * math.pi * f * r_lead * bank_side) ** 2)

    def fall(bank_side):
        return reading(bank_side, f_low) - reading(bank_side, f_high)

    if not 0 < low - high < fall(low):
        raise ValueError(f"the summing node falls {(low - high) * 1e15:.1f} fF from {f_low:g} to {f_high:g} Hz, "
                         f"which no bank side behind {r_lead:.4g} ohm gives")
    below, above = 0.0, low
    for _ in range(100):
        middle = (below + above) / 2
        if fall(middle) < low - high:
            below = middle
        else:
            above = middle
    bank_side = (below + above) / 2
    return low - reading(bank_side, f_low), bank_side
