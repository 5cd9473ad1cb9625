import dataclasses
import json
import math

import numpy as np
import pytest

from model import calibration, illtrim, replica
from model.filter import BOLTZMANN, butterworth_channel, f3db
from model.ota import Ota, fit, fit_noise, referred_to_input
from model.parameters import ParameterError, Parameters, load, save

IDEAL = illtrim.IDEAL_OTA
R = 5e3
C = 3.183e-12


def nominal(**changes):
    values = dict(corner="tt", temperature_c=27.0, vdd=1.2, bias_current_a=10e-6, r_unit=5e3, r_unit_sigma=10.0, r_in=1902.0,
                  r_in_sigma=6.0, r_feedback=5e3, r_feedback_sigma=10.0, c_unit=35.4e-15, c_unit_sigma=0.07e-15, bank_f=tuple((calibration.FIXED_UNITS + code) * 35.4e-15 for code in range(64)),
                  bank_node_f=tuple((calibration.FIXED_UNITS + code) * 35.4e-15 + 0.9e-12 for code in range(64)),
                  r_switch=1e-6, comparator_offset_v=0.0, ota_a0=1e7,
                  ota_gbw_hz=1e14, ota_second_pole_hz=math.inf, ota_zero_hz=math.inf, ota_noise_white=8e-9,
                  ota_flicker_corner_hz=0.0)
    values.update(changes)
    return Parameters(**values)


def test_known_rc_gives_known_code():
    # 5 kohm and 90 units of 35.4 fF put the ramp 0.4 % above k * V_ref, 91 units 0.7 % below
    assert calibration.found_code(5e3, 35.4e-15) == 57
    assert illtrim.search(nominal(), ota=IDEAL)[0] == 57
    assert illtrim.search(nominal(r_unit=5e3 * 91 / 90 * 1.001), ota=IDEAL)[0] == 56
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
    assert "model_code = 57" in printed
    path.write_text("{\"corner\": \"tt\"}")
    assert main([str(path)]) == 1
