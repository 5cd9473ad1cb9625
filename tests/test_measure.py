import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def butterworth3(freq, fc, gain=1.0):
    s = 1j * freq / fc
    return gain / ((1 + s) * (1 + s + s * s))


def log_grid(start=1e4, stop=1e9, points=2000):
    return np.logspace(math.log10(start), math.log10(stop), points)


# cutoff and gain

def test_f3db_of_third_order_butterworth():
    freq = log_grid()
    assert measure.f3db(freq, butterworth3(freq, 10e6, 2.512)) == pytest.approx(10e6, rel=1e-3)


def test_f3db_follows_the_cutoff():
    freq = log_grid()
    assert measure.f3db(freq, butterworth3(freq, 20e6)) == pytest.approx(20e6, rel=1e-3)
    assert measure.f3db(freq, butterworth3(freq, 5e6)) == pytest.approx(5e6, rel=1e-3)


def test_f3db_takes_the_first_fall_not_a_later_one():
    freq = log_grid()
    response = butterworth3(freq, 10e6) * (1 + 1j * freq / 1.2e6) / (1 + 1j * freq / 1e6)
    # a shelf of -1.6 dB from 1 MHz, then the cutoff: the fall crosses -3 dB only above 5 MHz
    crossing = measure.f3db(freq, response)
    assert 5e6 < crossing < 10e6


def test_f3db_fails_without_a_crossing():
    freq = log_grid()
    with pytest.raises(MeasureError):
        measure.f3db(freq, np.full(freq.size, 2.0 + 0j))


def test_f3db_fails_on_garbled_input():
    freq = log_grid()
    response = butterworth3(freq, 10e6)
    response[100] = np.nan
    with pytest.raises(MeasureError):
        measure.f3db(freq, response)
    with pytest.raises(MeasureError):
        measure.f3db(freq[:-1], butterworth3(freq, 10e6))
    with pytest.raises(MeasureError):
        measure.f3db(freq[::-1], butterworth3(freq, 10e6))


def test_shape_of_a_butterworth_is_zero():
    freq = log_grid()
    assert measure.shape_db(freq, butterworth3(freq, 10e6, 2.512)) < 1e-3


def test_shape_of_a_known_q_error():
    # a biquad Q of 1.1 stands 0.41 dB above the Butterworth of the same -3 dB point
    freq = log_grid(points=4000)
    s = 1j * freq / 10e6
    response = 2.512 / ((1 + s) * (1 + s / 1.1 + s * s))
    assert measure.shape_db(freq, response) == pytest.approx(0.408, abs=0.002)


def test_shape_fails_without_a_cutoff_or_band():
    freq = log_grid()
    with pytest.raises(MeasureError):
        measure.shape_db(freq, np.full(freq.size, 1 + 0j))
    with pytest.raises(MeasureError):
        measure.shape_db(freq, butterworth3(freq, 10e6), low=20e6)


def test_gain_is_8_db_for_2_512():
    freq = log_grid()
    assert measure.gain_db(freq, butterworth3(freq, 10e6, 2.512), 100e3) == pytest.approx(8.0, abs=0.01)


def test_gain_at_cutoff_is_3_db_down():
    freq = log_grid()
    assert measure.gain_db(freq, butterworth3(freq, 10e6, 2.512), 10e6) == pytest.approx(8.0 - 3.01, abs=0.01)


def test_gain_outside_the_sweep_fails():
    freq = log_grid(1e6)
    with pytest.raises(MeasureError):
        measure.gain_db(freq, butterworth3(freq, 10e6), 100e3)


# image rejection

def iq_response(h_ii=1.0, h_qq=1.0, h_iq=0.0, h_qi=0.0):
    return [[h_ii, h_iq], [h_qi, h_qq]]


def swapped(response):
    (h_ii, h_iq), (h_qi, h_qq) = response
    return [[h_qq, h_qi], [h_iq, h_ii]]


def test_image_rejection_of_one_percent_gain_error():
    expected = 20 * math.log10(2.01 / 0.01)
    assert measure.image_rejection_db(iq_response(h_qq=1.01)) == pytest.approx(expected, abs=1e-6)
    assert measure.image_rejection_db(iq_response(h_ii=1.01)) == pytest.approx(expected, abs=1e-6)


def test_image_rejection_of_one_degree():
    phase = math.radians(1.0)
    expected = 10 * math.log10((1 + math.cos(phase)) / (1 - math.cos(phase)))
    assert expected == pytest.approx(41.18, abs=0.01)
    assert measure.image_rejection_db(iq_response(h_qq=complex(math.cos(phase), math.sin(phase)))) == pytest.approx(expected)
    assert measure.image_rejection_db(iq_response(h_ii=complex(math.cos(phase), -math.sin(phase)))) == pytest.approx(expected)


def test_image_rejection_of_one_percent_crosstalk():
    # equal channels, 1 % coupled each way: the image is 2c against a wanted 2
    assert measure.image_rejection_db(iq_response(h_iq=0.01, h_qi=0.01)) == pytest.approx(40.0, abs=1e-6)
    # one way only: image c against |2 + jc|
    expected = 20 * math.log10(abs(2 + 0.01j) / 0.01)
    assert measure.image_rejection_db(iq_response(h_qi=0.01)) == pytest.approx(expected, abs=1e-6)
    assert measure.image_rejection_db(iq_response(h_iq=0.01)) == pytest.approx(expected, abs=1e-6)


def test_image_rejection_takes_the_worse_sideband_in_both_orders():
    # gain error 0.01 and crosstalk 0.01j: images 0.01 and 0.03 on the two sidebands
    response = iq_response(h_qq=1.01, h_iq=0.01j, h_qi=0.01j)
    expected = 20 * math.log10(2.01 / 0.03)
    assert measure.image_rejection_db(response) == pytest.approx(expected, abs=1e-6)
    assert measure.image_rejection_db(swapped(response)) == pytest.approx(expected, abs=1e-6)
    assert measure.image_rejection_db(iq_response(h_qq=1.01, h_iq=-0.01j, h_qi=-0.01j)) == pytest.approx(expected, abs=1e-6)


def test_image_rejection_matches_a_quadrature_tone_through_the_pair():
    # I = cos and Q = +sin or -sin through four real filters given by their phasors,
    # then the wanted and image bins of the complex output y_i + j y_q
    response = np.array([[0.9 * np.exp(-0.7j), 0.02 * np.exp(0.3j)],
                         [0.015 * np.exp(-1.1j), 0.93 * np.exp(-0.75j)]])
    f0, points = 1.75e6, 1000
    t = np.arange(points) / (points * f0)
    rejections = []
    for sign in (1, -1):
        drive = [np.exp(2j * np.pi * f0 * t), sign * np.exp(2j * np.pi * f0 * t - 0.5j * np.pi)]
        outputs = [sum(np.real(response[a, b] * drive[b]) for b in range(2)) for a in range(2)]
        spectrum = np.fft.fft(outputs[0] + 1j * outputs[1]) / points
        rejections.append(20 * math.log10(abs(spectrum[sign]) / abs(spectrum[-sign])))
    assert rejections[0] != pytest.approx(rejections[1], abs=0.1)
    assert measure.image_rejection_db(response) == pytest.approx(min(rejections), abs=1e-6)
    assert measure.image_rejection_db(swapped(response)) == pytest.approx(min(rejections), abs=1e-6)


def test_image_rejection_falls_as_mismatch_grows():
    assert measure.image_rejection_db(iq_response(h_qq=1.02)) < measure.image_rejection_db(iq_response(h_qq=1.01))
    assert measure.image_rejection_db(iq_response(h_iq=0.02, h_qi=0.02)) < measure.image_rejection_db(iq_response(h_iq=0.01, h_qi=0.01))


def test_identical_uncoupled_channels_fail():
    with pytest.raises(MeasureError):
        measure.image_rejection_db(iq_response(h_ii=0.5 - 0.2j, h_qq=0.5 - 0.2j))


def test_image_rejection_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        measure.image_rejection_db(iq_response(h_ii=0.0))
    with pytest.raises(MeasureError):
        measure.image_rejection_db(iq_response(h_qq=complex(np.nan, 0)))
    with pytest.raises(MeasureError):
        measure.image_rejection_db([1.0, 1.01])
    with pytest.raises(MeasureError):
        measure.image_rejection_db([[1.0, 0.0, 0.0], [0.0, 1.01, 0.0]])
    with pytest.raises(MeasureError):
        measure.image_rejection_db([["a", 0.0], [0.0, 1.01]])
    with pytest.raises(MeasureError):
        measure.image_rejection_db(None)


# noise

def test_white_noise_over_the_band():
    freq = log_grid(1e4, 1e8)
    density = np.full(freq.size, 10e-9)
    expected = 10e-9 * math.sqrt(10e6 - 0.1e6) / 2 * 1e6
    assert measure.input_noise_uvrms(freq, density, 2.0) == pytest.approx(expected, rel=1e-3)


def test_noise_band_edges_cut_a_step():
    freq = log_grid(1e4, 1e8, 4000)
    density = np.where(freq < 20e6, 20e-9, 1e-6)
    expected = 20e-9 * math.sqrt(10e6 - 0.1e6) * 1e6
    assert measure.input_noise_uvrms(freq, density, 1.0) == pytest.approx(expected, rel=2e-3)


def test_noise_fails_short_of_the_band_or_garbled():
    freq = log_grid(1e6, 1e8)
    with pytest.raises(MeasureError):
        measure.input_noise_uvrms(freq, np.full(freq.size, 1e-8), 1.0)
    freq = log_grid(1e4, 1e8)
    with pytest.raises(MeasureError):
        measure.input_noise_uvrms(freq, np.full(freq.size, 1e-8), 0.0)
    density = np.full(freq.size, 1e-8)
    density[5] = np.inf
    with pytest.raises(MeasureError):
        measure.input_noise_uvrms(freq, density, 1.0)


# harmonics and tones

def test_hd3_of_a_known_tone():
    f0 = 1e6
    t = np.arange(0, 8e-6, 1e-9)
    v = 0.4 * np.sin(2 * np.pi * f0 * t) + 0.4e-3 * np.sin(3 * 2 * np.pi * f0 * t) + 0.01
    assert measure.hd3_dbc(t, v, f0, 4) == pytest.approx(-60.0, abs=0.05)


def test_hd3_ignores_the_second_harmonic():
    f0 = 1e6
    t = np.arange(0, 8e-6, 1e-9)
    v = np.sin(2 * np.pi * f0 * t) + 0.01 * np.sin(2 * 2 * np.pi * f0 * t) + 1e-4 * np.cos(3 * 2 * np.pi * f0 * t)
    assert measure.hd3_dbc(t, v, f0, 4) == pytest.approx(-80.0, abs=0.05)


def test_tone_amplitude_and_phase():
    f0 = 10e6
    t = np.linspace(0, 2e-6, 20001)
    v = 0.3 * np.cos(2 * np.pi * f0 * t - 0.5)
    amplitude = measure.tone(t, v, f0, 5)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(-0.5, abs=2e-3)


def test_tone_needs_enough_periods():
    t = np.linspace(0, 0.3e-6, 301)
    with pytest.raises(MeasureError):
        measure.tone(t, np.sin(2 * np.pi * 10e6 * t), 10e6, 5)


def harmonic_series(t, f0, levels_dbc, amplitude=0.4):
    v = amplitude * np.sin(2 * np.pi * f0 * t) + 0.65
    for order, level in levels_dbc.items():
        v += amplitude * 10 ** (level / 20) * np.cos(order * 2 * np.pi * f0 * t + 0.3 * order)
    return v


def uneven_grid(stop, step, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.2, 1.0, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def test_spur_takes_the_largest_harmonic():
    f0 = 1e6
    t = np.arange(0, 4e-6, 0.5e-9)
    v = harmonic_series(t, f0, {3: -72.2, 5: -69.1, 7: -78.6, 9: -88.5})
    level, order = measure.spur_dbc(t, v, f0, 3)
    assert level == pytest.approx(-69.1, abs=0.05)
    assert order == 5


def test_spur_resolves_the_ninth_on_an_uneven_grid():
    # transient steps of up to 0.5 ns, resampled to 64 points a period over 3 periods
    f0 = 1e6
    t = uneven_grid(4e-6, 0.5e-9)
    v = harmonic_series(t, f0, {2: -100.0, 3: -90.0, 9: -80.0})
    level, order = measure.spur_dbc(t, v, f0, 3)
    assert level == pytest.approx(-80.0, abs=0.05)
    assert order == 9


def test_spur_leaves_out_the_tenth_harmonic():
    f0 = 1e6
    t = np.arange(0, 4e-6, 0.5e-9)
    v = harmonic_series(t, f0, {3: -80.0, 10: -50.0})
    level, order = measure.spur_dbc(t, v, f0, 3)
    assert level == pytest.approx(-80.0, abs=0.05)
    assert order == 3
    assert measure.spur_dbc(t, v, f0, 3, highest=10)[1] == 10


def test_spur_fails_on_garbled_or_short_input():
    f0 = 1e6
    t = np.arange(0, 4e-6, 0.5e-9)
    v = harmonic_series(t, f0, {3: -70.0})
    garbled = v.copy()
    garbled[1000] = np.nan
    failing = [
        (t, garbled, {}),
        (t[t < 2.5e-6], v[t < 2.5e-6], {}),
        (t[::-1], v, {}),
        (t[:-1], v, {}),
        (t, np.zeros(t.size), {}),
        (t, v, {"highest": 1}),
        (t, v, {"highest": 40}),
    ]
    for times, values, options in failing:
        with pytest.raises(MeasureError):
            measure.spur_dbc(times, values, f0, 3, **options)


def test_average_of_a_square_wave():
    t = np.linspace(0, 1e-6, 100001)
    y = np.where((t * 10e6) % 1 < 0.25, 4.0, 0.0)
    assert measure.average(t, y, 0.2e-6, 0.6e-6) == pytest.approx(1.0, rel=1e-3)


# phase margin

def two_pole_loop(freq):
    return 1e4 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 10e6))


def test_phase_margin_of_a_two_pole_loop():
    # crossing where x*sqrt(1+x^2) = 1 with x = f/10 MHz
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 180 - math.degrees(math.atan(x * 1e4)) - math.degrees(math.atan(x))
    freq = log_grid(1.0, 1e10, 4000)
    margin, crossing = measure.phase_margin_deg(freq, two_pole_loop(freq))
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossing == pytest.approx(x * 10e6, rel=2e-3)


def test_phase_margin_rejects_the_wrong_sign():
    freq = log_grid(1.0, 1e10, 4000)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(freq, -two_pole_loop(freq))


def test_phase_margin_rejects_a_phase_above_zero_at_the_crossing():
    # a phase that rises smoothly from -10 to +200 degrees before the gain falls through one
    # would give a margin near 380 degrees if taken as it stands
    freq = log_grid(1.0, 1e10, 4000)
    phase = np.radians(-10 + 210 / (1 + np.exp(-(np.log10(freq) - 5) * 4)))
    loop = 100 / (1 + freq / 1e5) * np.exp(1j * phase)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(freq, loop)


def test_phase_margin_needs_a_crossing():
    freq = log_grid(1.0, 1e6)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(freq, two_pole_loop(freq))
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(freq, 0.5 * np.ones(freq.size))


# calibration cycles

def calibration_waves(cycles, strobes, period=1 / 27e6, release=1e-6, done_edge="rise"):
    t = np.arange(0, release + (cycles + 10) * period, period / 40)
    clk = np.where(((t / period) % 1) < 0.5, 0.0, 1.2)
    rst_n = np.where(t > release + 0.1 * period, 1.2, 0.0)
    finish = release + 0.1 * period + (cycles - 0.5) * period
    done = np.where(t > finish, 1.2, 0.0)
    if done_edge == "fall":
        done = 1.2 - done
    strobe = np.zeros(t.size)
    for k in range(strobes):
        start = release + (10 + 7 * k) * period
        strobe[(t > start) & (t < start + period / 2)] = 1.2
    return t, clk, rst_n, done, strobe


def test_cycle_count_of_a_full_search():
    t, clk, rst_n, done, strobe = calibration_waves(108, 6)
    assert measure.calibration_cycles(t, clk, rst_n, done, strobe, 0.6) == 108


def test_cycle_count_follows_the_done_edge():
    t, clk, rst_n, done, strobe = calibration_waves(70, 6)
    assert measure.calibration_cycles(t, clk, rst_n, done, strobe, 0.6) == 70


def test_done_before_the_sixth_strobe_has_no_count():
    t, clk, rst_n, done, strobe = calibration_waves(30, 3)
    with pytest.raises(MeasureError):
        measure.calibration_cycles(t, clk, rst_n, done, strobe, 0.6)


def test_done_that_only_falls_has_no_count():
    t, clk, rst_n, done, strobe = calibration_waves(108, 6, done_edge="fall")
    with pytest.raises(MeasureError):
        measure.calibration_cycles(t, clk, rst_n, done, strobe, 0.6)


# bit trials of a calibration

def trial_waves(swings, decisions, period=1 / 27e6, start=-0.27):
    t = np.arange(0, (7 * len(swings) + 1) * period, period / 40)
    ramp, az, share, strobe, cmp = (np.zeros(t.size) for _ in range(5))
    # the end of the wait drops az once before the first trial
    az[t < 0.5 * period] = 1.2
    for k, (swing, decision) in enumerate(zip(swings, decisions)):
        base = 7 * k * period
        cycle = (t - base) / period
        ramp = np.where((cycle >= 0) & (cycle < 3), start, ramp)
        ramp = np.where((cycle >= 3) & (cycle < 3.9), start + swing * (cycle - 3) / 0.9, ramp)
        ramp = np.where((cycle >= 3.9) & (cycle < 7), start + swing, ramp)
        az[(cycle >= 2) & (cycle < 3)] = 1.2
        share[(cycle >= 4) & (cycle < 7)] = 1.2
        strobe[(cycle >= 5) & (cycle < 5.5)] = 1.2
        cmp = np.where(cycle >= 5.2, 1.2 * decision, cmp)
    return t, ramp, az, share, strobe, cmp


def test_bit_trials_of_two_known_trials():
    t, ramp, az, share, strobe, cmp = trial_waves([0.55, 0.50], [1, 0])
    trials = measure.bit_trials(t, ramp, az, share, strobe, cmp, 0.6)
    assert len(trials) == 2
    assert trials[0][0] == pytest.approx(-0.27, abs=1e-3)
    assert trials[0][1] == pytest.approx(0.55, abs=2e-3)
    assert trials[1][1] == pytest.approx(0.50, abs=2e-3)
    assert [trial[2] for trial in trials] == [1, 0]


def test_bit_trials_in_the_other_order():
    t, ramp, az, share, strobe, cmp = trial_waves([0.50, 0.55], [0, 1])
    trials = measure.bit_trials(t, ramp, az, share, strobe, cmp, 0.6)
    assert [round(trial[1], 2) for trial in trials] == [0.50, 0.55]
    assert [trial[2] for trial in trials] == [0, 1]


def test_bit_trials_fail_without_a_strobe_or_auto_zero():
    t, ramp, az, share, strobe, cmp = trial_waves([0.55, 0.50], [1, 0])
    with pytest.raises(MeasureError):
        measure.bit_trials(t, ramp, az, share, np.zeros(t.size), cmp, 0.6)
    with pytest.raises(MeasureError):
        measure.bit_trials(t, ramp, np.zeros(t.size), share, strobe, cmp, 0.6)
    with pytest.raises(MeasureError):
        measure.bit_trials(t[:-1], ramp, az, share, strobe, cmp, 0.6)


# tables written by ngspice

def test_read_table_of_a_case_file():
    table = measure.read_table(CASES / "wrdata_two_vectors.txt", ["a", "b"])
    assert table["x"].tolist() == [0.0, 1.0, 2.0]
    assert table["b"].tolist() == [5.0, 6.0, 7.0]


def test_read_table_fails_on_a_garbled_file():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "wrdata_garbled.txt", ["a", "b"])
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "wrdata_two_vectors.txt", ["a", "b", "c"])
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "no_such_file.txt", ["a"])


# printed figures

def test_read_figures_of_a_bench_log():
    figures = measure.read_figures(CASES / "bench_log.txt")
    assert figures["code"] == [30.0]
    assert figures["f3db_mhz"] == [9.9307, 10.0412]
    assert figures["tdecide"] == [1.125371e-07]
    assert figures["irr_db"] == [-45.0]
    assert "xcmp.latp" not in figures


def test_read_figures_fails_on_a_figure_without_a_number():
    with pytest.raises(MeasureError):
        measure.read_figures(CASES / "bench_log_garbled.txt")
    with pytest.raises(MeasureError):
        measure.read_figures(CASES / "no_such_log.txt")


def test_farthest_takes_either_side_in_both_orders():
    assert measure.farthest([9.9, 10.2, 9.7], 10.0) == pytest.approx(9.7)
    assert measure.farthest([9.7, 10.2, 9.9], 10.0) == pytest.approx(9.7)
    assert measure.farthest([10.35, 9.8], 10.0) == pytest.approx(10.35)
    assert measure.farthest([9.8, 10.35], 10.0) == pytest.approx(10.35)


def test_farthest_fails_on_no_values_or_nan():
    with pytest.raises(MeasureError):
        measure.farthest([], 10.0)
    with pytest.raises(MeasureError):
        measure.farthest([9.9, np.nan], 10.0)


def test_share_at_least_counts_the_limit_itself():
    assert measure.share_at_least([39.9, 40.0, 52.0, 45.0], 40) == pytest.approx(0.75)
    assert measure.share_at_least([52.0, 45.0, 40.0, 39.9], 50) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        measure.share_at_least([], 40)


# capacitor bank

def carry_bank(extra):
    """A binary bank of unit steps whose codes from 32 up carry `extra` units more."""
    return [100 + code + (extra if code >= 32 else 0) for code in range(64)]


def test_ideal_bank_has_no_error():
    ideal = [100 + code for code in range(64)]
    assert measure.bank_dnl_lsb(ideal) == 0
    assert measure.bank_inl_lsb(ideal) == 0
    assert measure.bank_falls(ideal) == 0


def test_bank_with_a_wide_carry():
    # 63 units more from code 32 make the mean step two: the carry is 32 units, every other half a unit
    bank = carry_bank(63)
    assert measure.bank_steps(bank)[31] == pytest.approx(32)
    assert measure.bank_dnl_lsb(bank) == pytest.approx(31)
    assert measure.bank_inl_lsb(bank) == pytest.approx(15.5)
    assert measure.bank_falls(bank) == 0


def test_bank_with_a_falling_step():
    bank = [100 + code for code in range(64)]
    bank[47], bank[48] = bank[48], bank[47]
    assert measure.bank_falls(bank) == 1
    assert measure.bank_dnl_lsb(bank) == pytest.approx(2)
    assert measure.bank_inl_lsb(bank) == pytest.approx(1)


def shifted_bank(shifts):
    """Unit steps, with each step given in `shifts` (step index to units) widened or narrowed."""
    bank = [100.0 + code for code in range(64)]
    for step, shift in shifts.items():
        for code in range(step + 1, 64):
            bank[code] += shift
    return bank


def test_bank_takes_the_worst_step_in_both_orders():
    # the shifts add to zero, so the unit stays one
    wide_first = shifted_bank({10: 0.3, 40: -0.7, 50: 0.4})
    narrow_first = shifted_bank({10: -0.7, 40: 0.3, 50: 0.4})
    assert measure.bank_dnl_lsb(wide_first) == pytest.approx(0.7)
    assert measure.bank_dnl_lsb(narrow_first) == pytest.approx(0.7)
    assert measure.bank_inl_lsb(wide_first) == pytest.approx(0.4)
    assert measure.bank_inl_lsb(narrow_first) == pytest.approx(0.7)


def test_bank_inl_takes_either_side_in_both_orders():
    bump_first = [100 + code for code in range(64)]
    bump_first[20] += 0.4
    bump_first[50] -= 0.9
    dip_first = [100 + code for code in range(64)]
    dip_first[20] -= 0.9
    dip_first[50] += 0.4
    assert measure.bank_inl_lsb(bump_first) == pytest.approx(0.9)
    assert measure.bank_inl_lsb(dip_first) == pytest.approx(0.9)


def test_bank_counts_every_fall():
    bank = [100 + code for code in range(64)]
    bank[10] = 108.5
    bank[40] = 138
    assert measure.bank_falls(bank) == 2


def test_bank_fails_on_garbled_values():
    with pytest.raises(MeasureError):
        measure.bank_dnl_lsb([100.0])
    with pytest.raises(MeasureError):
        measure.bank_inl_lsb([100.0, np.nan, 102.0])
    with pytest.raises(MeasureError):
        measure.bank_falls([102.0, 101.0, 100.0])


def test_read_bank_of_a_case_file():
    banks = measure.read_bank(CASES / "bank.txt")
    assert list(banks) == ["sump_outn", "sumn_outp"]
    assert banks["sump_outn"][1] == pytest.approx(2.436e-12)
    assert measure.bank_dnl_lsb(banks["sump_outn"]) == pytest.approx(0, abs=1e-6)
    assert measure.bank_falls(banks["sumn_outp"]) == 1
    assert measure.bank_dnl_lsb(banks["sumn_outp"]) == pytest.approx(2)


def garble(tmp_path, change):
    lines = (CASES / "bank.txt").read_text().splitlines()
    path = tmp_path / "bank.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_read_bank_fails_on_a_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_bank(CASES / "bank_garbled.txt")
    with pytest.raises(MeasureError):
        measure.read_bank(CASES / "no_such_bank.txt")
    changes = [
        lambda lines: lines[:-1],
        lambda lines: lines[1:],
        lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:],
        lambda lines: lines[:5] + ["4 nan 2.644E-12"] + lines[6:],
        lambda lines: lines[:5] + ["4 -2.544E-12 2.644E-12"] + lines[6:],
        lambda lines: lines[:5] + ["4 2.544E-12,0 2.644E-12"] + lines[6:],
        lambda lines: lines[:5] + ["4 2.544E-12"] + lines[6:],
        lambda lines: [],
    ]
    for change in changes:
        with pytest.raises(MeasureError):
            measure.read_bank(garble(tmp_path, change))


def test_read_bank_with_summing_nodes():
    banks = measure.read_bank(CASES / "bank_nodes.txt")
    assert list(banks) == ["sump_outn", "sumn_outp", "sump_node", "sumn_node"]
    assert banks["sump_node"][1] == pytest.approx(3.956e-12)
    assert np.all(banks["sump_node"] > banks["sump_outn"])


def test_bank_post_prints_each_feedback_bank(tmp_path, monkeypatch, capsys):
    import bank_post

    (tmp_path / "bank.txt").write_text((CASES / "bank_nodes.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_post.main() == 0
    printed = capsys.readouterr().out
    (tmp_path / "post.log").write_text(printed)
    figures = measure.read_figures(tmp_path / "post.log")
    assert figures["bank_dnl_lsb"] == [pytest.approx(0, abs=1e-4), pytest.approx(2)]
    assert figures["bank_inl_lsb"] == [pytest.approx(0, abs=1e-4), pytest.approx(1)]
    assert figures["bank_falls"] == [0, 1]
    assert "sump_node: 3900.0 to 7428.0 fF" in printed


def test_bank_post_fails_without_the_summing_nodes(tmp_path, monkeypatch, capsys):
    import bank_post

    (tmp_path / "bank.txt").write_text((CASES / "bank.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_post.main() == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "not made" in captured.err


def test_bank_post_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    import bank_post

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_post.main() == 1
    (tmp_path / "bank.txt").write_text((CASES / "bank_garbled.txt").read_text())
    assert bank_post.main() == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "not made" in captured.err


def write_hd3_table(path, t, waves):
    columns = []
    for wave in waves:
        columns += [t, wave]
    np.savetxt(path, np.column_stack(columns))


def test_hd3_post_prints_hd3_and_spur_for_each_code(tmp_path, monkeypatch, capsys):
    import hd3_post

    t = np.arange(0, 4e-6, 0.5e-9)
    code0 = harmonic_series(t, 1e6, {3: -72.0, 5: -69.0}, 0.2)
    code63 = harmonic_series(t, 1e6, {3: -71.6, 5: -95.0}, 0.2)
    write_hd3_table(tmp_path / "hd3.txt", t, [code0, 1.3 - code0, code63, 1.3 - code63])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hd3_post.main() == 0
    printed = capsys.readouterr().out
    (tmp_path / "post.log").write_text(printed)
    figures = measure.read_figures(tmp_path / "post.log")
    assert figures["hd3_dbc"] == [pytest.approx(-72.0, abs=0.05), pytest.approx(-71.6, abs=0.05)]
    assert figures["spur_dbc"] == [pytest.approx(-69.0, abs=0.05), pytest.approx(-71.6, abs=0.05)]
    assert figures["out_vpp"] == [pytest.approx(0.8, rel=1e-3)] * 2
    assert "code 0: figures above, largest spur at harmonic 5" in printed
    assert "code 63: figures above, largest spur at harmonic 3" in printed


def test_hd3_post_fails_on_a_short_or_garbled_table(tmp_path, monkeypatch, capsys):
    import hd3_post

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = np.arange(0, 2e-6, 0.5e-9)
    wave = harmonic_series(t, 1e6, {3: -70.0}, 0.2)
    write_hd3_table(tmp_path / "hd3.txt", t, [wave, 1.3 - wave] * 2)
    assert hd3_post.main() == 1
    (tmp_path / "hd3.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    assert hd3_post.main() == 1
    printed = capsys.readouterr().out
    assert "hd3_dbc =" not in printed and "spur_dbc =" not in printed
    assert "not made" in printed
