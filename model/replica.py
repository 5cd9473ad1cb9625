"""Replica ramp of one bit trial, from the integrator's state equations with the two-pole OTA.

States: the charge on the summing node, Q = C (x - u) + C_node x, and the OTA's poles y1, y2
with u = y2, so that x = (Q + C u) / (C + C_node). C is the bank's feedback capacitance and
C_node the rest of the summing node's own capacitance, as in the filter's node equations. While
the steering switches pass the reference, Q rises by G (V - x) with G = 1 / (3R + Ron); otherwise
the summing node floats and Q holds.
"""

import math

import numpy as np
from scipy.linalg import expm


def _matrices(ota, c, c_node, g):
    """d/dt state = a state + b V, with x = Q / C_t + k u, C_t = C + C_node and k = C / C_t.
    With the second pole out of the band, y2 is y1."""
    tau1 = 1 / (2 * math.pi * ota.first_pole_hz)
    total = c + c_node
    k = c / total
    if math.isinf(ota.second_pole_hz):
        a = np.array([
            [-g / total, -g * k],
            [-ota.a0 / (tau1 * total), -(1 + ota.a0 * k) / tau1],
        ])
        return a, np.array([g, 0.0])
    tau2 = 1 / (2 * math.pi * ota.second_pole_hz)
    a = np.array([
        [-g / total, 0.0, -g * k],
        [-ota.a0 / (tau1 * total), -1 / tau1, -ota.a0 * k / tau1],
        [0.0, 1 / tau2, -1 / tau2],
    ])
    return a, np.array([g, 0.0, 0.0])


def _step(state, a, b, v, duration):
    """Exact solution of a linear system over `duration` with the input held at v."""
    n = len(state)
    block = np.zeros((n + 1, n + 1))
    block[:n, :n] = a
    block[:n, n] = b * v
    grown = expm(block * duration)
    return grown[:n, :n] @ state + grown[:n, n]


def ramp(v_ref, period, r_series, c, ota, c_node=0.0):
    """Differential ramp seen at the strobe: the output two periods after the integrating window
    opens, less the level that the auto-zero sampled as it opened.

    Sequence from the reset phase: half a period crossed (pre-ramp), half a period and one period
    held, one period forward, one period held. The integrator inverts, so the ramp is the fall of u.
    """
    on_a, on_b = _matrices(ota, c, c_node, 1 / r_series)
    off_a, off_b = _matrices(ota, c, c_node, 0.0)
    state = np.zeros(len(on_b))
    state = _step(state, off_a, off_b, 0.0, period / 2)
    state = _step(state, on_a, on_b, -v_ref, period / 2)
    state = _step(state, off_a, off_b, 0.0, period)
    start = state[-1]
    state = _step(state, on_a, on_b, v_ref, period)
    state = _step(state, off_a, off_b, 0.0, period)
    return start - state[-1]


def ideal_ramp(v_ref, period, r_series, c):
    return v_ref * period / (r_series * c)
