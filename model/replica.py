"""Replica ramp of one bit trial, from the integrator's state equations with the OTA of the filter.

States: the charge on the summing node, Q = C (x - u) + C_node x, and the OTA's own states y,
with u = -A(s) x. C is the bank's feedback capacitance and C_node the rest of the summing node's
own capacitance, as in the filter's node equations, so that x = Q / C_t + k u with C_t = C + C_node
and k = C / C_t. While the steering switches pass the reference, Q rises by G (V - x) with
G = 1 / (3R + Ron); otherwise the summing node floats and Q holds.

With a phase lead R_z between x and the bank's plates, the states are x, the plates' node v and the OTA's
own states instead. c_gate on x and c_bank = c_node - c_gate on v, as in the filter's node equations:
c_gate dx/dt = G (V - x) - (x - v) / R_z and (c + c_bank) dv/dt - c du/dt = (x - v) / R_z.
"""

import math

import numpy as np
from scipy.linalg import expm


def ota_states(ota):
    """dy/dt = a y + b x and u = c y + d x for u = -A(s) x.

    y1 is the first pole's output and y2 the second pole's (absent when it is out of the band).
    With w the last of them, the zero gives u = w + dw/dt / (2 pi z).
    """
    tau1 = 1 / (2 * math.pi * ota.first_pole_hz)
    tau_zero = 0.0 if math.isinf(ota.zero_hz) else 1 / (2 * math.pi * ota.zero_hz)
    if math.isinf(ota.second_pole_hz):
        a = np.array([[-1 / tau1]])
        b = np.array([-ota.a0 / tau1])
    else:
        tau2 = 1 / (2 * math.pi * ota.second_pole_hz)
        a = np.array([[-1 / tau1, 0.0], [1 / tau2, -1 / tau2]])
        b = np.array([-ota.a0 / tau1, 0.0])
    c = np.zeros(len(b))
    c[-1] = 1.0
    c = c + tau_zero * a[-1]
    d = tau_zero * b[-1]
    return a, b, c, d


def _matrices(ota, c, c_node, g):
    """d/dt [Q, y] = a [Q, y] + b V, and the row that gives u from [Q, y]."""
    total = c + c_node
    k = c / total
    ota_a, ota_b, ota_c, ota_d = ota_states(ota)

    # u = (c y + d Q / C_t) / (1 - d k), then x = Q / C_t + k u
    output = np.concatenate(([ota_d / total], ota_c)) / (1 - ota_d * k)
    node = np.concatenate(([1 / total], np.zeros(len(ota_c)))) + k * output

    n = len(output)
    a = np.zeros((n, n))
    a[0] = -g * node
    a[1:] = np.outer(ota_b, node)
    a[1:, 1:] += ota_a
    b = np.zeros(n)
    b[0] = g
    return a, b, output


def _lead_matrices(ota, c, c_node, c_gate, r_lead, g):
    """d/dt [x, v, y] = a [x, v, y] + b V, and the row that gives u from [x, v, y]."""
    if not c_gate > 0:
        raise ValueError("a phase lead needs the summing node's own capacitance on the OTA's side")
    g_lead = 1 / r_lead
    ota_a, ota_b, ota_c, ota_d = ota_states(ota)
    n = len(ota_b) + 2
    a = np.zeros((n, n))
    b = np.zeros(n)

    a[0, :2] = [-(g + g_lead) / c_gate, g_lead / c_gate]
    b[0] = g / c_gate
    a[2:, 0] = ota_b
    a[2:, 2:] = ota_a

    # du/dt from the OTA's states and dx/dt, then the plates' node
    rise = ota_c @ a[2:] + ota_d * a[0]
    rise_b = ota_d * b[0]
    bank_side = c + c_node - c_gate
    a[1] = c * rise / bank_side
    a[1, :2] += np.array([g_lead, -g_lead]) / bank_side
    b[1] = c * rise_b / bank_side
    return a, b, np.concatenate(([ota_d, 0.0], ota_c))


def _step(state, a, b, v, duration):
    """Exact solution of a linear system over `duration` with the input held at v."""
    n = len(state)
    block = np.zeros((n + 1, n + 1))
    block[:n, :n] = a
    block[:n, n] = b * v
    grown = expm(block * duration)
    return grown[:n, :n] @ state + grown[:n, n]


def ramp(v_ref, period, r_series, c, ota, c_node=0.0, r_lead=0.0, c_gate=0.0):
    """Differential ramp seen at the strobe: the output two periods after the integrating window
    opens, less the level that the auto-zero sampled as it opened.

    Sequence from the reset phase: half a period crossed (pre-ramp), half a period and one period
    held, one period forward, one period held. The integrator inverts, so the ramp is the fall of u.
    """
    if r_lead > 0:
        on_a, on_b, output = _lead_matrices(ota, c, c_node, c_gate, r_lead, 1 / r_series)
        off_a, off_b, _ = _lead_matrices(ota, c, c_node, c_gate, r_lead, 0.0)
    else:
        on_a, on_b, output = _matrices(ota, c, c_node, 1 / r_series)
        off_a, off_b, _ = _matrices(ota, c, c_node, 0.0)
    state = np.zeros(len(on_b))
    state = _step(state, off_a, off_b, 0.0, period / 2)
    state = _step(state, on_a, on_b, -v_ref, period / 2)
    state = _step(state, off_a, off_b, 0.0, period)
    start = output @ state
    state = _step(state, on_a, on_b, v_ref, period)
    state = _step(state, off_a, off_b, 0.0, period)
    return start - output @ state


def ideal_ramp(v_ref, period, r_series, c):
    return v_ref * period / (r_series * c)
