# ------------------------------------------------------------------------------
# test_transitions.py  Known answers for the top-bit transition levels
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from scripts import calibration, mismatch, transitions

VDD = 1.2
LSB = calibration.LSB_V
TAU = 0.38e-9
GAIN = 0.5
COLUMNS = ["v(topp)", "v(topn)", "v(xcore.cp)", "v(xcore.cn)", "v(comp_p)", "v(comp_n)"]


def bench_run(vin, threshold, vdd=VDD, tau=TAU, latch="follows"):
    """A run of the deck whose |CP - CN| grows as GAIN (vin - threshold) exp(t / tau) after the clock.

    The SR latch starts with COMP_N high, as the deck sets it, and then
    follows the comparator or ends the other way.
    """
    time = np.concatenate([np.linspace(0, transitions.CLOCK_EDGE, 200, endpoint=False),
                           np.linspace(transitions.CLOCK_EDGE, transitions.CLOCK_EDGE + 31.25e-9, 6001)])
    after = np.clip(time - transitions.CLOCK_EDGE, 0, None)
    spread = np.clip(GAIN * (vin - threshold) * np.exp(after / tau), -vdd, vdd)
    spread[time <= transitions.CLOCK_EDGE] = 0
    above = (vin > threshold) != (latch == "against")
    settled = np.abs(spread) > 0.6
    top = 0.9 * (vin - threshold)
    return {
        "time": time,
        "v(topp)": np.full_like(time, 0.6 - top / 2),
        "v(topn)": np.full_like(time, 0.6 + top / 2),
        "v(xcore.cp)": vdd - np.clip(-spread, 0, None),
        "v(xcore.cn)": vdd - np.clip(spread, 0, None),
        "v(comp_p)": np.where(settled, vdd if above else 0.0, 0.0),
        "v(comp_n)": np.where(settled, 0.0 if above else vdd, vdd),
    }


def write_data(path, runs, garble=False):
    """Runs appended as wrdata writes them, each under its own header."""
    lines = []
    for run in runs:
        lines.append(" time " + " ".join(COLUMNS))
        lines += [" ".join(f"{run[name][row]:.10e}" for name in ["time", *COLUMNS]) for row in range(len(run["time"]))]
    if garble:
        lines[len(lines) // 2] = "2.3e-07 1.2 nan-ish"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Ideal levels
# ------------------------------------------------------------------------------

def test_nominal_levels_of_the_ideal_converter():
    levels = transitions.nominal_levels() / LSB
    assert levels[3] == pytest.approx(-15.5, abs=1e-9)
    assert levels[0] == pytest.approx(-399.5, abs=1e-9)
    assert levels[6] == pytest.approx(368.5, abs=1e-9)
    assert np.allclose(np.diff(levels), 128)


def test_nominal_levels_follow_the_weights():
    # Two more units on the MSB lift its own trials by one LSB against the mid
    # code and lower the others by one
    weights = calibration.WEIGHTS.copy()
    weights[0] += 2
    moved = (transitions.nominal_levels(weights) - transitions.nominal_levels()) / LSB
    assert np.allclose(moved, [-1, -1, -1, 1, 1, 1, 1])


def test_top_bits():
    assert transitions.top_bits(4) == [1, 0, 0]
    assert transitions.top_bits(6) == [1, 1, 0]
    assert transitions.top_bits(1) == [0, 0, 1]
    for boundary in (0, 8):
        with pytest.raises(mismatch.BenchError):
            transitions.top_bits(boundary)


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def test_read_decisions_carry_the_bench_input(tmp_path):
    inputs = [-24.2e-3, -18.2e-3]
    path = write_data(tmp_path / "runs.dat", [bench_run(value, -21e-3) for value in inputs])
    first, second = transitions.read_decisions(path, inputs, VDD)
    assert (first.vin, second.vin) == (inputs[0], inputs[1])
    assert not first.above and second.above
    assert first.resolved and second.resolved
    # 0.1 V is reached TAU ln(0.1 / 1.6 mV) after the clock
    assert first.first - mismatch.EDGE == pytest.approx(TAU * np.log(0.1 / (GAIN * 3.2e-3)), rel=1e-3)


def test_late_decision_is_read_at_the_capture(tmp_path):
    # Resolved 6 ns after the clock, long after the latch time of the offset
    # deck, with the latch set the other way until then
    path = write_data(tmp_path / "runs.dat", [bench_run(0.1e-3, 0.0, tau=1e-9)])
    made = transitions.read_decisions(path, [0.1e-3], VDD)[0]
    assert made.above and made.resolved
    assert made.first - mismatch.EDGE > 4.4e-9


def test_latch_against_the_comparator_fails(tmp_path):
    path = write_data(tmp_path / "runs.dat", [bench_run(2e-3, 0.0, latch="against")])
    with pytest.raises(mismatch.BenchError):
        transitions.read_decisions(path, [2e-3], VDD)


def test_read_decisions_count_must_match(tmp_path):
    path = write_data(tmp_path / "runs.dat", [bench_run(0.0, 1e-3)])
    with pytest.raises(mismatch.BenchError):
        transitions.read_decisions(path, [0.0, 6e-3], VDD)


def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(mismatch.BenchError):
        transitions.read_decisions(tmp_path / "absent.dat", [0.0], VDD)
    path = write_data(tmp_path / "runs.dat", [bench_run(0.0, 1e-3), bench_run(6e-3, 1e-3)], garble=True)
    with pytest.raises(mismatch.BenchError):
        transitions.read_decisions(path, [0.0, 6e-3], VDD)


def test_next_input_goes_toward_the_threshold():
    above = mismatch.Decision(1e-3, True, True, 3e-9, 3.4e-9)
    below = mismatch.Decision(1e-3, False, True, 3e-9, 3.4e-9)
    assert transitions.next_input(above) == pytest.approx(1e-3 - transitions.STEP_V)
    assert transitions.next_input(below) == pytest.approx(1e-3 + transitions.STEP_V)


@pytest.mark.parametrize("offset", [-4.1e-3, -0.3e-3, 0.2e-3, 2.7e-3])
def test_level_from_two_decisions(tmp_path, offset):
    nominal = transitions.nominal_levels()[5]
    threshold = nominal + offset
    path = write_data(tmp_path / "first.dat", [bench_run(nominal, threshold)])
    first = transitions.read_decisions(path, [nominal], VDD)[0]
    second_input = transitions.next_input(first)
    path = write_data(tmp_path / "second.dat", [bench_run(second_input, threshold)])
    second = transitions.read_decisions(path, [second_input], VDD)[0]
    assert transitions.level([first, second]) == pytest.approx(threshold, abs=0.01 * LSB)


def test_distance_from_ideal():
    levels = transitions.nominal_levels() + np.array([0.1, -0.2, 0, 0.45, 0, 0, -3]) * LSB
    assert np.allclose(transitions.from_ideal(levels), [0.1, -0.2, 0, 0.45, 0, 0, -3])


def test_level_far_from_ideal_or_missing_fails():
    for shift in (16.5, -16.5):
        levels = transitions.nominal_levels()
        levels[2] += shift * LSB
        with pytest.raises(mismatch.BenchError):
            transitions.from_ideal(levels)
    with pytest.raises(mismatch.BenchError):
        transitions.from_ideal(transitions.nominal_levels()[:6])
    levels = transitions.nominal_levels()
    levels[4] = np.nan
    with pytest.raises(mismatch.BenchError):
        transitions.from_ideal(levels)
