import importlib.util
import math
import pathlib
import shutil

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def run_with(tmp_path, values):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / values, tmp_path / "spec" / "values.csv")
    return tmp_path


# ideal response

def test_butterworth_is_3_db_down_at_the_cutoff():
    assert datasheet.butterworth_db(10e6) == pytest.approx(-10 * math.log10(2), abs=1e-9)


def test_butterworth_falls_18_db_an_octave():
    assert datasheet.butterworth_db(20e6) == pytest.approx(-10 * math.log10(65), abs=1e-9)
    assert datasheet.butterworth_db(1e5) == pytest.approx(0, abs=1e-9)


# hd3 spectrum

def tone(third, phase):
    t = np.linspace(0, 4e-6, 20001)
    w = 2 * math.pi * 1e6
    return t, 0.4 * np.sin(w * t) + 0.4 * third * np.sin(3 * w * t + phase)


def test_spectrum_gives_the_third_harmonic_in_dbc():
    freq, level = datasheet.spectrum_dbc(*tone(0.01, 0))
    assert freq[9] == pytest.approx(3e6)
    assert level[3] == pytest.approx(0, abs=1e-9)
    assert level[9] == pytest.approx(-40, abs=0.01)


def test_spectrum_does_not_depend_on_the_harmonic_phase():
    assert datasheet.spectrum_dbc(*tone(0.002, math.pi))[1][9] == pytest.approx(-53.98, abs=0.01)


def test_spectrum_fails_on_a_short_transient():
    t, v = tone(0.01, 0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spectrum_dbc(t[t < 2e-6], v[t < 2e-6])


# calibration

def test_trial_codes_follow_the_decisions():
    assert datasheet.trial_codes([0, 0, 1, 1, 1, 1]) == ([32, 16, 8, 12, 14, 15], 15)
    assert datasheet.trial_codes([1, 0, 0, 0, 0, 1]) == ([32, 48, 40, 36, 34, 33], 33)
    assert datasheet.trial_codes([0] * 6) == ([32, 16, 8, 4, 2, 1], 0)


# tables

def test_characteristic_picks_least_and_greatest_in_either_order(tmp_path):
    values = datasheet.read_values(run_with(tmp_path, "datasheet_values.csv"))
    low, typical, high = datasheet.characteristic(values["cutoff"])
    assert (low, typical, high) == ("9.7 (slow_cold)", "10.04 to 10.05", "10.3 (fast_hot)")
    assert datasheet.characteristic(values["cutoff"][::-1]) == [low, typical, high]
    assert datasheet.characteristic(values["image_rejection"]) == ["48.7 (tt sample 1)", "", "61.1 (tt sample 2)"]


def test_limit_text():
    assert datasheet.limit_text({"min": 9.6, "max": 10.4}) == "≥ 9.6 and ≤ 10.4"
    assert datasheet.limit_text({"min": 50, "stretch": True}) == "≥ 50 (stretch)"


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        datasheet.read_values(run_with(tmp_path, "datasheet_values_garbled.csv"))


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.main([str(tmp_path / "nothing"), "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


def test_garbled_model_draws_fail(tmp_path):
    (tmp_path / "draws.txt").write_text("45.1\nnan\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_draws(tmp_path / "draws.txt")


def test_seed_ranges():
    assert datasheet.seed_text([9, 1, 2, 4, 5, 6]) == "1 to 2, 4 to 6, 9"
    assert datasheet.seed_text([3]) == "3"


def test_netlist_names_the_extracted_core_and_the_schematics():
    config = {"library": {"cells": ["integrator_iq", "ota", "bias", "comparator"], "schematic": "cells/{cell}.sp"}}
    found = datasheet.netlist_of(CASES / "datasheet_run" / "spec" / "trim" / "tt", config)
    assert found == "extracted integrator_iq, schematic bias and comparator"


def test_netlist_fails_without_cells(tmp_path):
    (tmp_path / "trim" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.netlist_of(tmp_path / "trim" / "tt", {"library": {}})


def test_lone_unit_sign_is_escaped():
    assert datasheet.list_table(["row", "unit"], [["model_agreement", "%"]])[-1] == "     - \\%"
