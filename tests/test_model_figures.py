# ------------------------------------------------------------------------------
# test_model_figures.py  precision, code density and agreement
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import figures  # noqa: E402


def word(coarse, fine, near_start=0):
    return (near_start << 14) | (coarse << 7) | fine


def ideal_record(bin_ps, count, seed=3, period=1000.0):
    """Stops read by an ideal quantiser: FINE counts whole bins from 1."""
    generator = np.random.default_rng(seed)
    rows = []
    for offset in generator.uniform(1250, 9250, count):
        coarse = int(offset // period) + 1
        fine = int((offset - (coarse - 1) * period) // bin_ps) + 1
        rows.append((offset, 250.0, word(coarse, fine)))
    return rows


# ------------------------------------------------------------------------------
# Precision
# ------------------------------------------------------------------------------

def test_precision_of_an_ideal_quantiser_is_bin_over_root_twelve():
    precision, fitted = figures.precision(ideal_record(50.0, 20000), 1000.0)
    assert precision == pytest.approx(50.0 / np.sqrt(12), rel=0.03)
    assert fitted == pytest.approx(50.0, rel=0.01)


def test_precision_doubles_with_the_bin():
    small, _ = figures.precision(ideal_record(25.0, 20000), 1000.0)
    large, _ = figures.precision(ideal_record(50.0, 20000), 1000.0)
    assert large / small == pytest.approx(2.0, rel=0.05)


def test_precision_refuses_flagged_stops():
    rows = ideal_record(50.0, 2000)
    rows[5] = (rows[5][0], 250.0, word(2, 3, near_start=1))
    with pytest.raises(figures.RecordError):
        figures.precision(rows, 1000.0)


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------

def test_code_density_of_an_ideal_quantiser_is_flat():
    dnl, inl, _ = figures.code_density(ideal_record(40.0, 40000))
    assert dnl < 0.1
    assert inl < 0.3


def test_code_density_finds_a_wide_code():
    rows = ideal_record(40.0, 40000)
    # code 10 takes half of code 11's stops, so it is 1.5 bins wide and 11 half
    moved = []
    for index, (offset, amplitude, result) in enumerate(rows):
        fields = figures.decode(result)
        if fields["fine"] == 11 and index % 2 == 0:
            result = word(fields["coarse"], 10)
        moved.append((offset, amplitude, result))
    dnl, inl, values = figures.code_density(moved)
    assert dnl == pytest.approx(0.5, abs=0.08)
    assert inl == pytest.approx(0.5, abs=0.1)


def test_code_density_needs_a_long_record():
    with pytest.raises(figures.RecordError):
        figures.code_density(ideal_record(40.0, 500))


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_agreement_counts_fine_and_coarse_steps():
    model = [(1300.0, 250.0, word(2, 7)), (2400.0, 250.0, word(3, 9))]
    near = [(1300.0, 250.0, word(2, 8)), (2400.0, 250.0, word(3, 9))]
    assert figures.agreement(model, near, 20.0) == 1.0
    # one period less and 20 taps more is the same code
    wrapped = [(1300.0, 250.0, word(1, 27)), (2400.0, 250.0, word(3, 9))]
    assert figures.agreement(model, wrapped, 20.0) == 0.0
    assert figures.agreement(near, model, 20.0) == 1.0


def test_agreement_refuses_a_flag_that_differs():
    model = [(1300.0, 250.0, word(2, 7))]
    flagged = [(1300.0, 250.0, word(2, 7, near_start=1))]
    with pytest.raises(figures.RecordError):
        figures.agreement(model, flagged, 20.0)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_results_file_must_match_the_stops(tmp_path):
    path = tmp_path / "out"
    path.write_text("1300.0 250 0107\n2400.5 150 0189\n")
    rows = figures.read_results(str(path), 2)
    assert rows[1] == (2400.5, 150.0, 0x189)
    with pytest.raises(figures.RecordError):
        figures.read_results(str(path), 3)


def test_garbled_or_missing_results_fail(tmp_path):
    path = tmp_path / "out"
    path.write_text("1300.0 250 zz\n")
    with pytest.raises(figures.RecordError):
        figures.read_results(str(path), 1)
    with pytest.raises(figures.RecordError):
        figures.read_results(str(tmp_path / "absent"), 1)
