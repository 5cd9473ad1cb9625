import dataclasses
import json
import math

import numpy as np
import pytest

from model import calibration, illtrim, replica
from model.filter import BOLTZMANN, butterworth_channel, butterworth_db, f3db, lead_split, shape_db
from model.ota import Ota, fit, fit_noise, referred_to_input
from model.parameters import ParameterError, Parameters, load, save

IDEAL = illtrim.IDEAL_OTA
R = 5e3
C = 3.183e-12


def nominal(**changes):
    values = dict(corner="tt", temperature_c=27.0, vdd=1.2, bias_current_a=10e-6, r_unit=5e3, r_unit_sigma=10.0, r_in=1902.0,
                  r_in_sigma=6.0, r_feedback=5e3, r_feedback_sigma=10.0, c_unit=35.4e-15, c_unit_sigma=0.07e-15, bank_f=tuple((calibration.FIXED_UNITS + code) * 35.4e-15 for code in range(64)),
                  bank_node_f=tuple((calibration.FIXED_UNITS + code) * 35.4e-15 + 0.9e-12 for code in range(64)),
                  bank_gate_f=(0.0,) * 64, r_lead=0.0, r_lead_sigma=0.0,
                  r_switch=1e-6, comparator_offset_v=0.0, ota_offset_sigma_v=0.0, ota_a0=1e7,
                  ota_gbw_hz=1e14, ota_second_pole_hz=math.inf, ota_zero_hz=math.inf, ota_noise_white=8e-9,
                  ota_flicker_corner_hz=0.0)
    values.update(changes)
    return Parameters(**values)


def test_known_rc_gives_known_code():
    # 5 kohm and 73 units of 35.4 fF put the ramp 0.32 % above k * V_ref, 74 units 1.0 % below
    assert calibration.found_code(5e3, 35.4e-15) == 40
    assert illtrim.search(nominal(), ota=IDEAL)[0] == 40
    assert illtrim.search(nominal(r_unit=5e3 * 74 / 73 * 1.001), ota=IDEAL)[0] == 39
    assert calibration.found_code(1.5e4, 35.4e-15) == 0
    assert calibration.found_code(2.5e3, 35.4e-15) == 63


def test_search_keeps_each_bit_on_a_one():
    code, trials = calibration.search(lambda trial: trial <= 37)
    assert code == 37
    assert [trial for trial, _ in trials] == [32, 48, 40, 36, 38, 37]


def test_butterworth_poles_from_node_equations():
    channel = butterworth_channel(R, C, 2.0, IDEAL)
    tau = R * C
    # with ideal otas 1/H is a cubic in s: take it from four points and find its roots
    points = np.array([0.1, 0.4, 0.9, 1.7]) / tau
    inverse = 1 / channel.response(points / (2 * math.pi))
    s = 1j * points
    coefficients = np.linalg.solve(np.vander(s, 4), inverse)
    poles = sorted(np.roots(coefficients) * tau, key=lambda pole: pole.imag)
    expected = [complex(-0.5, -math.sqrt(3) / 2), -1, complex(-0.5, math.sqrt(3) / 2)]
    assert np.allclose(poles, expected, atol=1e-5)
    assert f3db(channel) == pytest.approx(1 / (2 * math.pi * tau), rel=1e-6)
    assert abs(channel.response([1e3])[0]) == pytest.approx(2.0, rel=1e-4)


def test_gbw_lowers_the_cutoff():
    slow = butterworth_channel(R, C, 2.0, Ota(1e3, 100e6, math.inf, 0))
    assert f3db(slow) < 0.97 * f3db(butterworth_channel(R, C, 2.0, IDEAL))


def test_summing_node_capacitance_adds_to_the_diagonal_only():
    ota = Ota(1e3, 100e6, 400e6, 0)
    plain = butterworth_channel(R, C, 2.0, ota)
    loaded = dataclasses.replace(plain, c_node_1=1e-12, c_node_2=2e-12, c_node_3=3e-12)
    s = 2j * math.pi * 10e6
    difference = loaded.system(s)[0] - plain.system(s)[0]
    assert np.allclose(difference, np.diag([-s * 1e-12, -s * 2e-12, -s * 3e-12, 0, 0, 0]), rtol=0, atol=1e-15)
    assert np.array_equal(loaded.system(s)[1], plain.system(s)[1])
    # an ota that holds the summing node at ground leaves its capacitance without effect
    assert f3db(dataclasses.replace(loaded, ota=IDEAL)) == pytest.approx(f3db(dataclasses.replace(plain, ota=IDEAL)),
                                                                           rel=1e-6)


def test_channel_of_the_parameters_carries_the_summing_node():
    parameters = nominal()
    channel = illtrim.channel(parameters, 30)
    assert channel.c_1 == parameters.bank(30)
    assert channel.c_node_1 == channel.c_node_2 == channel.c_node_3 == pytest.approx(0.9e-12)
    with pytest.raises(ValueError):
        parameters.node(64)


def test_one_resistor_pair_noise_is_4ktr():
    channel = butterworth_channel(R, C, 2.0, IDEAL)
    contributions = channel.noise_contributions([1e3], 300.0)
    # at dc the feedback pair's current sees R to the output, and the biquad passes it at unity
    assert contributions["r_feedback"][0] == pytest.approx(math.sqrt(2 * 4 * BOLTZMANN * 300.0 * R), rel=1e-6)
    assert contributions["ota_1"][0] == 0.0


def test_ideal_replica_ramp():
    period = 1 / 27e6
    assert replica.ramp(0.7, period, 3 * R, C, IDEAL) == pytest.approx(0.7 * period / (3 * R * C), rel=1e-6)
    assert replica.ramp(0.7, period, 3 * R, C, Ota(1e3, 100e6, math.inf, 0)) < 0.98 * 0.7 * period / (3 * R * C)


def test_replica_summing_node_holds_no_charge_with_an_ideal_ota():
    period = 1 / 27e6
    ideal = 0.7 * period / (3 * R * C)
    assert replica.ramp(0.7, period, 3 * R, C, IDEAL, 2e-12) == pytest.approx(ideal, rel=1e-6)
    slow = Ota(1e3, 100e6, 400e6, 0)
    assert replica.ramp(0.7, period, 3 * R, C, slow, 0.0) == replica.ramp(0.7, period, 3 * R, C, slow)
    assert replica.ramp(0.7, period, 3 * R, C, slow, 2e-12) != pytest.approx(replica.ramp(0.7, period, 3 * R, C, slow),
                                                                           rel=1e-6)


def test_ota_fit_recovers_two_poles():
    ota = Ota(1000.0, 150e6, 400e6, 0)
    freq = np.geomspace(10, 1e9, 400)
    a0, gbw, second, zero = fit(freq, ota.gain(2j * math.pi * freq))
    assert a0 == pytest.approx(1000, rel=1e-3)
    assert gbw == pytest.approx(150e6, rel=0.01)
    assert second == pytest.approx(400e6, rel=0.05)
    assert math.isinf(zero)


def test_ota_fit_recovers_a_phase_advance():
    ota = Ota(1000.0, 110e6, math.inf, 0, zero_hz=330e6)
    freq = np.geomspace(10, 1e9, 400)
    a0, gbw, second, zero = fit(freq, ota.gain(2j * math.pi * freq))
    assert gbw == pytest.approx(110e6, rel=0.01)
    assert math.isinf(second)
    assert zero == pytest.approx(330e6, rel=0.05)


@pytest.mark.parametrize("ota", [Ota(1e3, 100e6, math.inf, 0), Ota(1e3, 100e6, 400e6, 0),
                                 Ota(1e3, 100e6, math.inf, 0, zero_hz=330e6), Ota(1e3, 100e6, 400e6, 0, zero_hz=330e6)])
def test_replica_ota_states_give_the_ota_gain(ota):
    a, b, c, d = replica.ota_states(ota)
    for f in (1e5, 10e6, 100e6):
        s = 2j * math.pi * f
        assert c @ np.linalg.solve(s * np.eye(len(b)) - a, b) + d == pytest.approx(-ota.gain(s), rel=1e-9)


def test_ota_fit_fails_on_a_flat_response():
    freq = np.geomspace(10, 1e9, 100)
    with pytest.raises(ValueError):
        fit(freq, np.full(freq.size, 0.5 + 0j))


def test_noise_fit():
    white, corner = fit_noise(1e5, 8e-9 * math.sqrt(1 + 2e5 / 1e5), 1e6, 8e-9 * math.sqrt(1 + 2e5 / 1e6))
    assert white == pytest.approx(8e-9)
    assert corner == pytest.approx(2e5)
    with pytest.raises(ValueError):
        fit_noise(1e6, 1e-8, 1e5, 1e-8)


def test_noise_referred_through_the_loop():
    # a summing node that carries as much again as its bank doubles the noise gain of a fast loop
    assert referred_to_input(10e-9, 1e9, 1.0) == pytest.approx(10e-9)
    assert referred_to_input(10e-9, 1e9, 0.5) == pytest.approx(5e-9)
    # open loop the output carries the ota's gain
    assert referred_to_input(10e-9, 1e3, 0.0) == pytest.approx(10e-12)


def test_image_rejection_falls_with_mismatch():
    tight = illtrim.image_rejection(nominal(), 32, draws=2000)
    loose = illtrim.image_rejection(nominal(r_in_sigma=60.0), 32, draws=2000)
    assert np.median(loose) < np.median(tight) - 10
    assert np.all(np.isfinite(tight))


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    save(nominal(), path)
    assert load(path) == nominal()
    save(nominal(ota_zero_hz=330e6), path)
    assert load(path) == nominal(ota_zero_hz=330e6)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("r_unit"),
    lambda data: data.update(r_unit="5k"),
    lambda data: data.update(c_unit=-1e-15),
    lambda data: data.update(extra=1),
    lambda data: data.update(bank_f=[35.4e-15] * 63),
    lambda data: data.pop("bank_node_f"),
    lambda data: data.update(bank_node_f=data["bank_node_f"][:63]),
    lambda data: data.update(bank_node_f=data["bank_node_f"][:63] + ["nan"]),
    lambda data: data.update(bank_node_f=data["bank_node_f"][:63] + [-1e-12]),
    lambda data: data.update(bank_node_f=data["bank_f"]),
    lambda data: data.update(bank_node_f=data["bank_f"], bank_f=data["bank_node_f"]),
    lambda data: data.update(ota_a0=float("inf")),
    lambda data: data.pop("ota_zero_hz"),
    lambda data: data.update(ota_zero_hz=-330e6),
    lambda data: data.update(ota_zero_hz="330 MHz"),
    lambda data: data.pop("bank_gate_f"),
    lambda data: data.update(bank_gate_f=data["bank_gate_f"][:63]),
    lambda data: data.update(bank_gate_f=data["bank_gate_f"][:63] + [-1e-15]),
    lambda data: data.update(bank_gate_f=[node - bank for node, bank in zip(data["bank_node_f"], data["bank_f"])]),
    lambda data: data.update(r_lead=-1.0),
    lambda data: data.update(r_lead=625.0),
    lambda data: data.update(r_lead_sigma="inf"),
    lambda data: data.pop("ota_offset_sigma_v"),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    path = tmp_path / "parameters.json"
    save(nominal(), path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        load(path)


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{\"corner\": ")
    with pytest.raises(ParameterError):
        load(path)
    with pytest.raises(ParameterError):
        load(tmp_path / "missing.json")


def test_command_reports_and_fails_on_a_garbled_file(tmp_path, capsys):
    from model.__main__ import main

    path = tmp_path / "parameters.json"
    save(nominal(), path)
    assert main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "model_code = 40" in printed
    path.write_text("{\"corner\": \"tt\"}")
    assert main([str(path)]) == 1


# phase lead

def explicit_system(channel, s):
    """The channel's node equations with each bank's plates as a node of their own behind the phase lead,
    rows x1 to x3, u1 to u3, then the plates v1 to v3."""
    m = np.zeros((9, 9), dtype=complex)
    b = np.zeros(9, dtype=complex)
    for _, r, node, far in channel.resistors():
        m[node, node] -= 1 / r
        if far == "in":
            b[node] -= 1 / r
        else:
            sign, stage = far
            m[node, 3 + stage] += 1 / r if sign == "u" else -1 / r
    g_lead = 1 / channel.r_lead
    for stage, (c, c_node, c_gate) in enumerate(zip(channel.capacitors(), channel.node_capacitors(),
                                                    channel.gate_capacitors())):
        m[stage, stage] -= s * c_gate + g_lead
        m[stage, 6 + stage] += g_lead
        m[6 + stage, 6 + stage] -= g_lead + s * (c + c_node - c_gate)
        m[6 + stage, stage] += g_lead
        m[6 + stage, 3 + stage] += s * c
    for stage in range(3):
        m[3 + stage, 3 + stage] = 1
        m[3 + stage, stage] = channel.ota.gain(s)
    return m, b


def test_no_lead_leaves_the_node_equations_exactly():
    ota = Ota(1e3, 100e6, 400e6, 6e-9, zero_hz=330e6)
    plain = dataclasses.replace(butterworth_channel(R, C, 2.0, ota), c_node_1=1e-12, c_node_2=1.5e-12, c_node_3=2e-12)
    split = dataclasses.replace(plain, c_gate_1=0.3e-12, c_gate_2=0.4e-12, c_gate_3=0.5e-12)
    for f in (1e5, 10e6, 100e6):
        s = 2j * math.pi * f
        assert np.array_equal(split.system(s)[0], plain.system(s)[0])
    freq = np.geomspace(1e5, 1e7, 20)
    assert np.array_equal(split.noise_density(freq, 300.0), plain.noise_density(freq, 300.0))
    contributions = split.noise_contributions(freq, 300.0)
    assert all(np.all(contributions[f"r_lead_{stage}"] == 0) for stage in (1, 2, 3))


def test_no_lead_leaves_the_model_figures_exactly():
    loaded = nominal(ota_a0=1e3, ota_gbw_hz=110e6, ota_zero_hz=330e6)
    split = dataclasses.replace(loaded, bank_gate_f=(0.3e-12,) * 64)
    assert illtrim.search(split) == illtrim.search(loaded)
    code = illtrim.search(loaded)[0]
    assert illtrim.f3db(illtrim.channel(split, code)) == illtrim.f3db(illtrim.channel(loaded, code))
    assert illtrim.noise_uvrms(split, code) == illtrim.noise_uvrms(loaded, code)


def test_lead_matches_the_plates_as_their_own_node():
    ota = Ota(900.0, 110e6, math.inf, 6e-9, zero_hz=330e6)
    channel = dataclasses.replace(butterworth_channel(R, C, 2.0, ota), r_lead=R / 8, c_node_1=1.5e-12,
                                  c_node_2=1.8e-12, c_node_3=2e-12, c_gate_1=0.3e-12, c_gate_2=0.35e-12,
                                  c_gate_3=0.4e-12)
    temperature = 300.0
    contributions = channel.noise_contributions([1e6, 8e6, 30e6], temperature)
    for index, f in enumerate((1e6, 8e6, 30e6)):
        s = 2j * math.pi * f
        m, b = explicit_system(channel, s)
        assert -np.linalg.solve(m, b)[5] == pytest.approx(channel.response([f])[0], rel=1e-9)
        # a phase lead pair's noise current runs from the summing node to the plates
        output = -np.linalg.inv(m)[5]
        for stage in range(3):
            transfer = abs(output[6 + stage] - output[stage])
            expected = transfer * math.sqrt(2 * 4 * BOLTZMANN * temperature / channel.r_lead)
            assert contributions[f"r_lead_{stage + 1}"][index] == pytest.approx(expected, rel=1e-9)


def test_lead_at_one_over_wu_leaves_a_pure_integrator():
    # with A = wu/s and R_z C = 1/wu each integrator integrates exactly, on C + sum(G)/wu
    wu = 2 * math.pi * 100e6
    ota = Ota(1e9, 100e6, math.inf, 0)
    lagging = butterworth_channel(R, C, 2.0, ota)
    led = dataclasses.replace(lagging, r_lead=1 / (wu * C))
    loads = [1 / (lagging.r_in + lagging.r_source) + 1 / lagging.r_feedback,
             1 / lagging.r_2 + 1 / lagging.r_q + 1 / lagging.r_4, 1 / lagging.r_3]
    ideal = dataclasses.replace(lagging, ota=IDEAL, c_1=C + loads[0] / wu, c_2=C + loads[1] / wu, c_3=C + loads[2] / wu)
    freq = np.geomspace(1e5, 50e6, 30)
    assert np.allclose(led.response(freq), ideal.response(freq), rtol=1e-5, atol=0)
    assert not np.allclose(lagging.response(freq), ideal.response(freq), rtol=1e-2, atol=0)
    # the lag raises the biquad's Q, and what the phase lead leaves is the shape of the unequal capacitances
    assert shape_db(led) == pytest.approx(shape_db(ideal), abs=1e-4)
    assert shape_db(lagging) > shape_db(led) + 0.5


def test_replica_lead():
    period = 1 / 27e6
    slow = Ota(1e3, 110e6, math.inf, 0, zero_hz=330e6)
    plain = replica.ramp(0.7, period, 3 * R, C, slow, 1.5e-12)
    assert replica.ramp(0.7, period, 3 * R, C, slow, 1.5e-12, 1e-3, 0.3e-12) == pytest.approx(plain, rel=1e-7)
    led = replica.ramp(0.7, period, 3 * R, C, slow, 1.5e-12, R / 8, 0.3e-12)
    assert 0.99 * plain < led < plain
    # an ideal ota holds the summing node, so the phase lead carries the window's charge untouched
    ideal = 0.7 * period / (3 * R * C)
    assert replica.ramp(0.7, period, 3 * R, C, IDEAL, 1.5e-12, R / 8, 0.3e-12) == pytest.approx(ideal, rel=1e-6)
    with pytest.raises(ValueError):
        replica.ramp(0.7, period, 3 * R, C, slow, 1.5e-12, R / 8, 0.0)


def test_lead_split_of_a_known_node():
    gate, bank_side, lead = 0.3e-12, 4.6e-12, 628.0

    def reading(f):
        return gate + bank_side / (1 + (2 * math.pi * f * lead * bank_side) ** 2)

    assert lead_split(reading(1e6), reading(50e6), 1e6, 50e6, lead) == pytest.approx((gate, bank_side), rel=1e-9)
    with pytest.raises(ValueError):
        lead_split(reading(1e6), reading(1e6) + 1e-15, 1e6, 50e6, lead)
    with pytest.raises(ValueError):
        lead_split(reading(1e6), reading(50e6), 1e6, 50e6, 0.0)


# response shape

def test_shape_of_a_butterworth_is_zero():
    assert shape_db(butterworth_channel(R, C, 2.0, IDEAL)) < 1e-6
    assert np.all(np.abs(butterworth_db([1e5, 1e6], 10e6)) < 1e-5)
    assert butterworth_db([10e6], 10e6)[0] == pytest.approx(-10 * math.log10(2), abs=1e-9)


def test_shape_of_a_known_q_error():
    # r_q of 1.1 R gives the biquad Q = 1.1, so the channel is (1 + s)(1 + s/1.1 + s^2) in s = s RC
    channel = dataclasses.replace(butterworth_channel(R, C, 2.0, IDEAL), r_q=1.1 * R)
    expected = known_q_shape(1.1)
    assert shape_db(channel) == pytest.approx(expected, abs=2e-3)
    assert 0.3 < expected < 1.0


def known_q_shape(q):
    from scipy.optimize import brentq

    def magnitude(x):
        s = 1j * x
        return abs(1 / ((1 + s) * (1 + s / q + s * s)))

    reference = 2 * math.pi * 100e3 * R * C
    cutoff = brentq(lambda x: magnitude(x) - magnitude(reference) / math.sqrt(2), 0.5, 2.0, xtol=1e-14)
    corner = (cutoff ** 6 - 2 * reference ** 6) ** (1 / 6)
    x = np.geomspace(2 * math.pi * 0.1e6 * R * C, cutoff, 20001)
    ideal = np.sqrt((1 + (reference / corner) ** 6) / (1 + (x / corner) ** 6))
    departure = 20 * np.log10(np.array([magnitude(point) for point in x]) / magnitude(reference) / ideal)
    return float(np.max(np.abs(departure)))


# budget

def test_budget_lines_and_their_sum():
    parameters = nominal(ota_a0=1e3, ota_gbw_hz=110e6, ota_zero_hz=330e6, r_switch=40.0)
    code = illtrim.search(parameters)[0]
    lines = illtrim.budget(parameters, code, draws=400)
    assert list(lines) == ["code step", "random, 3 sigma", "systematic, replica against filter",
                           "window, divider, reference, charge injection", "sum"]
    assert lines["sum"].low == pytest.approx(sum(line.low for name, line in lines.items() if name != "sum"))
    assert lines["sum"].high == pytest.approx(sum(line.high for name, line in lines.items() if name != "sum"))
    # the draws come from a fixed seed
    again = illtrim.budget(parameters, code, draws=400)
    for name, line in lines.items():
        assert (again[name].low, again[name].high) == (line.low, line.high)
        assert all(np.array_equal(again[name].parts[part], value) for part, value in line.parts.items())


def test_budget_code_step_spans_the_decision_to_one_step_above():
    parameters = nominal()
    ideal = 73 - calibration.FIXED_UNITS
    line = illtrim.budget(parameters, ideal, draws=100)["code step"]
    decision = illtrim.decision_hz(calibration.THRESHOLD_RATIO)
    assert line.low == pytest.approx(100 * math.log(decision / illtrim.TARGET_HZ))
    # 74 units over 73 above the code that the ideal search finds
    assert line.high - line.low == pytest.approx(100 * math.log(74 / 73))
    assert line.low < line.parts[f"ideal search's code {ideal}"] <= line.high


def test_budget_random_line_holds_its_draws():
    parameters = nominal(comparator_offset_v=1e-3, ota_offset_sigma_v=0.7e-3)
    line = illtrim.budget(parameters, 42)["random, 3 sigma"]
    k = calibration.THRESHOLD_RATIO
    comparator = line.parts["comparator offset after auto-zero"]
    assert np.mean(comparator) == pytest.approx(1e-3 / (k * 0.7) * 100, abs=0.012)
    assert np.std(comparator) == pytest.approx(illtrim.COMPARATOR_OFFSET_SIGMA_V / (k * 0.7) * 100, rel=0.06)
    assert np.std(line.parts["replica OTA offset"]) == pytest.approx(0.1, rel=0.06)
    total = sum(line.parts.values())
    assert line.low == pytest.approx(np.mean(total) - 3 * np.std(total))
    assert line.high == pytest.approx(np.mean(total) + 3 * np.std(total))


def test_budget_systematic_line_after_calibration():
    parameters = nominal(ota_a0=1e3, ota_gbw_hz=110e6, ota_zero_hz=330e6, r_switch=40.0)
    code = illtrim.search(parameters)[0]
    parts = illtrim.budget(parameters, code, draws=100)["systematic, replica against filter"].parts
    assert parts["steering switch resistance"] == pytest.approx(100 * math.log(1 + 40 / 15e3))
    assert parts["OTA gain and GBW after calibration"] == pytest.approx(
        parts["replica OTA gain and GBW"] + parts["filter OTAs and lead"])
    assert parts["replica OTA gain and GBW"] > 0 > parts["filter OTAs and lead"]
    # a phase lead sized for the OTA unmasks the summing nodes' load, so the filter falls further
    led = dataclasses.replace(parameters, r_lead=1 / (2 * math.pi * 110e6 * parameters.bank(code)),
                              bank_gate_f=(0.3e-12,) * 64)
    assert (illtrim.budget(led, code, draws=100)["systematic, replica against filter"].parts["filter OTAs and lead"]
            < parts["filter OTAs and lead"] - 3)


def test_budget_divider_from_the_threshold_ratio():
    parameters = nominal()
    divider = illtrim.budget(parameters, 42)["window, divider, reference, charge injection"].parts["divider"]
    k = calibration.THRESHOLD_RATIO
    unit = 2 * parameters.r_unit_sigma / parameters.r_unit
    assert np.std(divider) == pytest.approx((1 - k) * unit * math.sqrt(1 / 40 + 1 / 2) * 100, rel=0.06)


def test_parameter_file_round_trip_with_a_lead(tmp_path):
    path = tmp_path / "parameters.json"
    led = nominal(r_lead=625.0, r_lead_sigma=0.5, bank_gate_f=(0.3e-12,) * 64)
    save(led, path)
    assert load(path) == led


def test_pad_carries_no_signal_with_an_ideal_ota():
    ideal = Ota(1e7, 1e14, math.inf, 0.0)
    plain = butterworth_channel(R, C, 2.0, ideal)
    padded = dataclasses.replace(plain, r_pad=R)
    freq = [1e5, 5e6, 10e6]
    assert np.allclose(padded.response(freq), plain.response(freq), rtol=1e-5)
    assert "r_pad" in padded.noise_contributions(np.array([1e6]), 300.0)
    assert "r_pad" not in plain.noise_contributions(np.array([1e6]), 300.0)


def test_pad_loads_the_last_summing_node_with_a_real_ota():
    real = Ota(1e3, 100e6, math.inf, 6e-9)
    plain = butterworth_channel(R, C, 2.0, real)
    padded = dataclasses.replace(plain, r_pad=R)
    assert f3db(padded) < f3db(plain) * 0.99
