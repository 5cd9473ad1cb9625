"""Replica ramp and the successive-approximation search against k * V_ref."""

BITS = 6
CODES = 1 << BITS
FIXED_UNITS = 33
# threshold divider in quarter-length units: refp side, between thp and thn, refn side
DIVIDER_UNITS = (1, 40, 1)
THRESHOLD_RATIO = DIVIDER_UNITS[1] / sum(DIVIDER_UNITS)
CLOCK_HZ = 27e6
V_REF = 0.7
R_NOMINAL = 5e3
UNIT_C_NOMINAL = 35.4e-15


def bank_capacitance(code, unit_c, fixed_units=FIXED_UNITS):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0 to {CODES - 1}")
    return (fixed_units + code) * unit_c


def ramp(v_ref, period, r, c):
    """Differential ramp of an ideal integrator after one period: V_ref * T / (3R * C)."""
    return v_ref * period / (3 * r * c)


def search(decide, bits=BITS):
    """Trial codes from the top bit down; a bit stays when decide(trial) is true."""
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        kept = bool(decide(trial))
        trials.append((trial, kept))
        if kept:
            code = trial
    return code, trials


def found_code(r, unit_c, period=1 / CLOCK_HZ, k=THRESHOLD_RATIO, offset=0.0, v_ref=V_REF,
               fixed_units=FIXED_UNITS):
    """The code that the search ends on: the largest whose ramp exceeds k * V_ref plus the offset."""
    def decide(code):
        return ramp(v_ref, period, r, bank_capacitance(code, unit_c, fixed_units)) > k * v_ref + offset

    return search(decide)[0]
