"""Third-order channel from its node equations: lossy integrator, then a Tow-Thomas biquad.

Differential half circuit. Each integrator has a summing node x and an inverted output u = -A(s) x,
the banks and local resistors run from u back to x, and the stages pass on -u through the
crossed input resistors. The channel's output is -u3.

A bank of feedback capacitance C_fb to its own output and C_x to the other output gives
s (C_fb + C_x) x - s (C_fb - C_x) u at its summing node. The channel's c is the bank's C_fb - C_x,
and c_node is the rest of the node's own capacitance: 2 C_x, plates and wiring to ground and the
OTA's input.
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

    def resistors(self):
        """Each resistor pair as (name, value, summing node, node at its far end)."""
        return [
            ("r_in", self.r_in + self.r_source, 0, "in"),
            ("r_feedback", self.r_feedback, 0, ("u", 0)),
            ("r_2", self.r_2, 1, ("-u", 0)),
            ("r_q", self.r_q, 1, ("u", 1)),
            ("r_4", self.r_4, 1, ("u", 2)),
            ("r_3", self.r_3, 2, ("-u", 1)),
        ]

    def capacitors(self):
        return [self.c_1, self.c_2, self.c_3]

    def node_capacitors(self):
        return [self.c_node_1, self.c_node_2, self.c_node_3]

    def system(self, s):
        """Matrix M and input column b of M [x1 x2 x3 u1 u2 u3] = b * v_in at one complex frequency.

        Element values may be arrays of draws; M then carries their shape ahead of its own.
        """
        shape = np.broadcast_shapes(*(np.shape(value) for value in
                                      [r for _, r, _, _ in self.resistors()] + self.capacitors()
                                      + self.node_capacitors()))
        m = np.zeros(shape + (6, 6), dtype=complex)
        b = np.zeros(shape + (6,), dtype=complex)
        for _, r, node, far in self.resistors():
            g = 1 / np.asarray(r)
            m[..., node, node] -= g
            if far == "in":
                b[..., node] -= g
            else:
                sign, stage = far
                m[..., node, 3 + stage] += g if sign == "u" else -g
        for stage, (c, c_node) in enumerate(zip(self.capacitors(), self.node_capacitors())):
            m[..., stage, stage] -= s * (np.asarray(c) + np.asarray(c_node))
            m[..., stage, 3 + stage] += s * np.asarray(c)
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
        """
        kt4 = 4 * BOLTZMANN * temperature
        names = [name for name, _, _, _ in self.resistors()] + [f"ota_{stage + 1}" for stage in range(3)]
        power = {name: np.zeros(len(freq)) for name in names}
        for index, f in enumerate(freq):
            m, _ = self.system(2j * math.pi * f)
            output = -np.linalg.inv(m)[5]
            for name, r, node, _ in self.resistors():
                power[name][index] = abs(output[node]) ** 2 * 2 * kt4 / r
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
