"""Block figures that the model runs on, as its bench writes them for one corner."""

import json
import math
import pathlib
from dataclasses import asdict, dataclass, fields

from .calibration import CODES
from .ota import Ota


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str
    temperature_c: float
    vdd: float
    bias_current_a: float
    r_unit: float
    r_unit_sigma: float
    r_in: float
    r_in_sigma: float
    r_feedback: float
    r_feedback_sigma: float
    c_unit: float
    c_unit_sigma: float
    bank_f: tuple
    bank_node_f: tuple
    bank_gate_f: tuple
    r_lead: float
    r_lead_sigma: float
    r_switch: float
    comparator_offset_v: float
    ota_offset_sigma_v: float
    ota_a0: float
    ota_gbw_hz: float
    ota_second_pole_hz: float
    ota_zero_hz: float
    ota_noise_white: float
    ota_flicker_corner_hz: float

    @property
    def temperature_k(self):
        return self.temperature_c + 273.15

    def bank(self, code):
        """Feedback capacitance of the drawn bank at a code."""
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} outside 0 to {CODES - 1}")
        return self.bank_f[code]

    def node(self, code):
        """The summing node's own capacitance at a code and at zero frequency, the diagonal term of the
        node equations: its bank, its coupling to the other output, its plates and wiring to ground and
        the OTA's input."""
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} outside 0 to {CODES - 1}")
        return self.bank_node_f[code]

    def gate(self, code):
        """The part of the summing node's own capacitance on the OTA's side of the phase lead, zero without a phase lead."""
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} outside 0 to {CODES - 1}")
        return self.bank_gate_f[code]

    @property
    def ota(self):
        return Ota(self.ota_a0, self.ota_gbw_hz, self.ota_second_pole_hz, self.ota_noise_white,
                   self.ota_flicker_corner_hz, self.ota_zero_hz)


POSITIVE = {"bias_current_a", "r_unit", "r_in", "r_feedback", "c_unit", "r_switch", "ota_a0", "ota_gbw_hz", "ota_second_pole_hz",
            "ota_zero_hz", "ota_noise_white"}
OUT_OF_BAND = {"ota_second_pole_hz", "ota_zero_hz"}
NON_NEGATIVE = {"r_unit_sigma", "r_in_sigma", "r_feedback_sigma", "c_unit_sigma", "ota_flicker_corner_hz", "r_lead",
                "r_lead_sigma", "ota_offset_sigma_v"}
TABLES = ("bank_f", "bank_node_f", "bank_gate_f")


def load(path):
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    names = {field.name for field in fields(Parameters)}
    missing = sorted(names - data.keys())
    unknown = sorted(data.keys() - names)
    if missing or unknown:
        raise ParameterError(f"{path}: missing {missing}, unknown {unknown}")
    for name in TABLES:
        table = data[name]
        if (not isinstance(table, list) or len(table) != CODES
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value >= 0
                           and math.isfinite(value) for value in table)):
            raise ParameterError(f"{path}: {name} must list {CODES} capacitances, one a code")
        data[name] = tuple(float(value) for value in table)
    if not all(value > 0 for value in data["bank_f"]):
        raise ParameterError(f"{path}: bank_f must be positive at every code")
    if any(node <= bank for node, bank in zip(data["bank_node_f"], data["bank_f"])):
        raise ParameterError(f"{path}: bank_node_f must exceed bank_f at every code")
    if any(gate >= node - bank for gate, node, bank in zip(data["bank_gate_f"], data["bank_node_f"], data["bank_f"])):
        raise ParameterError(f"{path}: bank_gate_f must stay below bank_node_f less bank_f at every code")
    for name in names - {"corner", *TABLES}:
        value = data[name]
        if isinstance(value, str) and value == "inf" and name in OUT_OF_BAND:
            data[name] = value = math.inf
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise ParameterError(f"{path}: {name} is not a number")
        if name in POSITIVE and not value > 0:
            raise ParameterError(f"{path}: {name} must be positive")
        if name in NON_NEGATIVE and value < 0:
            raise ParameterError(f"{path}: {name} must not be negative")
        if math.isinf(value) and name not in OUT_OF_BAND:
            raise ParameterError(f"{path}: {name} is infinite")
    if data["r_lead"] > 0 and not all(value > 0 for value in data["bank_gate_f"]):
        raise ParameterError(f"{path}: a phase lead needs bank_gate_f positive at every code")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ParameterError(f"{path}: corner must be named")
    return Parameters(**data)


def save(parameters, path):
    data = asdict(parameters)
    for name in TABLES:
        data[name] = list(data[name])
    for name in OUT_OF_BAND:
        if math.isinf(data[name]):
            data[name] = "inf"
    pathlib.Path(path).write_text(json.dumps(data, indent=2) + "\n")
