# ------------------------------------------------------------------------------
# test_linearity.py  Code density, transitions and decision levels
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from scripts import linearity

START = -536.0
STEP = 1 / 64


def ramp_counts(levels, start=START, step=STEP, stop=536.0):
    """Counts of a ramp through a converter whose code k begins at levels[k - 1]."""
    inputs = np.arange(start + step / 2, stop, step)
    return np.bincount(np.searchsorted(levels, inputs, side="right"), minlength=1024)


def ideal_levels():
    return np.arange(1, 1024) - 512.0


def test_ideal_converter():
    result = linearity.static(ramp_counts(ideal_levels()), START, STEP)
    assert result.worst_dnl < 0.02
    assert result.worst_inl < 0.02
    assert result.offset == pytest.approx(0.0, abs=0.02)
    assert result.missing == []


def test_wide_code_and_offset():
    levels = ideal_levels() + 0.25
    levels[300:] += 0.5                      # code 300 half an LSB wide
    result = linearity.static(ramp_counts(levels), START, STEP)
    assert result.worst_dnl_code == 300
    assert result.dnl[299] == pytest.approx(0.5, abs=0.03)
    assert result.offset == pytest.approx(0.25 + 0.5 * 723 / 1023, abs=0.02)


def test_missing_code_and_inl_sign():
    levels = ideal_levels()
    levels[599] = levels[600]                # code 600 never appears
    levels[700:] -= 0.8                      # transitions above 700 early
    result = linearity.static(ramp_counts(levels), START, STEP)
    assert result.missing == [600]
    assert result.dnl[599] == pytest.approx(-1.0, abs=1e-9)
    # Transition 699 lies above the endpoint line, which the early ones pull down
    assert result.inl[698] == pytest.approx(0.8 * 698 / 1022, abs=0.03)


def test_worst_picked_in_both_orders():
    first = ideal_levels()
    first[100:] += 0.4
    first[900:] -= 0.7
    second = ideal_levels()
    second[100:] -= 0.7
    second[900:] += 0.4
    assert linearity.static(ramp_counts(first), START, STEP).worst_dnl_code == 900
    assert linearity.static(ramp_counts(second), START, STEP).worst_dnl_code == 100


def test_short_or_garbled_ramp_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.static(np.ones(1000), START, STEP)
    with pytest.raises(linearity.LinearityError):
        linearity.static(ramp_counts(ideal_levels()), START, 0.0)


def test_codes_beyond_a_short_full_scale_are_missing():
    levels = ideal_levels()
    levels[1000:] = 600.0                    # codes 1001 and up never reached
    result = linearity.static(ramp_counts(levels), START, STEP)
    assert result.missing == list(range(1001, 1023))
    assert result.dnl[1000] == pytest.approx(-1.0)


def test_level_of_a_noisy_decision():
    rng = np.random.default_rng(5)
    inputs = np.arange(-2.0, 2.0, 1 / 256) + 1 / 512
    decided = inputs + 0.3 + 0.1 * rng.standard_normal(len(inputs)) > 0
    assert linearity.level_of(inputs, decided) == pytest.approx(-0.3, abs=0.02)


def test_level_of_fails_without_a_crossing():
    inputs = np.linspace(0, 1, 100)
    with pytest.raises(linearity.LinearityError):
        linearity.level_of(inputs, inputs > 2)
    with pytest.raises(linearity.LinearityError):
        linearity.level_of(inputs[::-1], inputs > 0.5)
