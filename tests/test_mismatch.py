# ------------------------------------------------------------------------------
# test_mismatch.py  Known answers for the mismatch command bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from scripts import calibration, mismatch

NOMINAL = dict(zip(mismatch.BITS, calibration.WEIGHTS))
VDD = 1.08


def currents_text(positive=None, negative=None, top=1.02, drop=None, garble=None):
    """Weight deck output for capacitors in units, 1 unit = 1 nA."""
    lines = []
    for side, weights in (("p", positive or NOMINAL), ("n", negative or NOMINAL)):
        for bit in mismatch.BITS:
            if (side, bit) != drop:
                value = "nan" if (side, bit) == garble else f"{weights[bit] * 1e-9:.9e}"
                lines.append(f"capacitor_current {side} {bit} {value}")
        lines.append(f"top_current {side} {top * sum(weights.values()) * 1e-9:.9e}")
    return "\n".join(lines) + "\n"


def skewed(**changes):
    weights = dict(NOMINAL)
    for bit, error in changes.items():
        weights[int(bit[1:])] += error
    return weights


# ------------------------------------------------------------------------------
# Weights
# ------------------------------------------------------------------------------

def test_nominal_currents_give_nominal_weights():
    array = mismatch.read_array(currents_text())
    assert np.allclose(array.positive, calibration.WEIGHTS, atol=1e-6)
    assert np.allclose(array.negative, calibration.WEIGHTS, atol=1e-6)
    assert array.gain == pytest.approx(1 / 1.02, rel=1e-6)


def test_weights_are_shares_of_each_side():
    # 6 extra units on the P-side MSB: it holds 518/1062 of its side
    array = mismatch.read_array(currents_text(positive=skewed(b11=6.0)))
    assert array.positive[0] == pytest.approx(1056 * 518 / 1062, rel=1e-6)
    assert array.negative[0] == pytest.approx(512, rel=1e-6)
    assert array.positive.sum() == pytest.approx(1056)
    assert array.total_p > array.total_n


def test_missing_current_fails():
    with pytest.raises(mismatch.BenchError):
        mismatch.read_array(currents_text(drop=("n", 8)))
    with pytest.raises(mismatch.BenchError):
        mismatch.read_array(currents_text().replace("top_current p", "top current p"))


def test_garbled_current_fails():
    with pytest.raises(mismatch.BenchError):
        mismatch.read_array(currents_text(garble=("p", 3)))


def physical_raw2(x, positive, negative, threshold=0.0, parasitic=0.02):
    """SAR on the charge of both top plates, in volts, for inputs x in LSB.

    Each top plate also carries a parasitic capacitance to ground, a share of
    its array, and the comparator decides on TOPN - TOPP above threshold.
    """
    vref, vcm, vrefn = 0.825, 0.6, 0.1875
    cp = np.array([positive[bit] for bit in mismatch.BITS])
    cn = np.array([negative[bit] for bit in mismatch.BITS])
    vin = x * calibration.LSB_V
    codes = []
    for value in vin:
        bits = np.zeros(12, dtype=int)
        for k in range(12):
            bits[k] = 1
            bottom_p = vrefn + bits * vref
            bottom_n = vrefn + (1 - bits) * vref
            bottom_n[-1] = vrefn
            top_p = vcm + (cp @ bottom_p - cp.sum() * (vcm + value / 2)) / (cp.sum() * (1 + parasitic))
            top_n = vcm + (cn @ bottom_n - cn.sum() * (vcm - value / 2)) / (cn.sum() * (1 + parasitic))
            bits[k] = 1 if top_n - top_p > threshold else 0
        codes.append(int(bits @ calibration.RAW_WEIGHTS))
    return np.array(codes)


@pytest.mark.parametrize("threshold", [0.0, -4e-3, 2.5e-3])
def test_model_of_the_array_matches_its_charge(threshold):
    positive = skewed(b11=2.0, b10=-1.0, b8=0.5, b0=0.3)
    negative = skewed(b11=-1.5, b9=0.7, b0=-0.2)
    array = mismatch.read_array(currents_text(positive, negative, top=1.02))
    device = mismatch.sample_converter(array, threshold, noise_v=0.0)
    x = np.random.default_rng(8).uniform(-520, 520, 400)
    assert np.array_equal(device.convert(x)[0], physical_raw2(x, positive, negative, threshold, parasitic=0.02))


def test_dummy_offset_sign():
    array = mismatch.read_array(currents_text(positive=skewed(b0=0.4)))
    assert mismatch.dummy_offset(array) > 0.09


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

TAU = 0.3e-9
GAIN = 2.0


def decision_run(vin, threshold, vdd=VDD, tau=TAU, latch="follows"):
    """A run whose |CP - CN| grows as GAIN (vin - threshold) exp((t - edge) / tau).

    The SR latch follows the comparator, holds both outputs low, or decides
    the other way.
    """
    time = np.linspace(0, 5e-9, 2001)
    start = GAIN * (vin - threshold)
    spread = np.clip(start * np.exp(np.clip(time - mismatch.EDGE, 0, None) / tau), -vdd, vdd)
    spread[time <= mismatch.EDGE] = 0
    above = (vin > threshold) != (latch == "against")
    settled = np.abs(spread) > (0.6 if latch != "low" else 2 * vdd)
    return {
        "time": time,
        "v(topp)": np.full_like(time, 0.6 - vin / 2),
        "v(topn)": np.full_like(time, 0.6 + vin / 2),
        "v(xcore.cp)": vdd - np.clip(-spread, 0, None),
        "v(xcore.cn)": vdd - np.clip(spread, 0, None),
        "v(comp_p)": np.where(settled, vdd if above else 0.0, 0.0),
        "v(comp_n)": np.where(settled, 0.0 if above else vdd, vdd if latch != "low" else 0.0),
    }


def write_runs(path, runs, drop=None, garble=False):
    names = [name for name in runs[0] if name != drop]
    lines = []
    for run in runs:
        lines.append(" ".join(names))
        lines += [" ".join(f"{run[name][row]:.9e}" for name in names) for row in range(len(run["time"]))]
    if garble:
        lines[len(lines) // 3] = "1e-9 x"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_decision_reads_input_and_side():
    made = mismatch.decision(decision_run(-2e-3, -6e-3), VDD)
    assert made.vin == pytest.approx(-2e-3, abs=1e-9)
    assert made.above and made.resolved
    # 0.1 V is reached after tau ln(0.1 / 8 mV) from the edge
    assert made.first - mismatch.EDGE == pytest.approx(TAU * math.log(0.1 / 8e-3), rel=1e-3)
    assert made.second - made.first == pytest.approx(TAU * math.log(3), rel=1e-3)


def test_side_comes_from_the_comparator_while_the_latch_holds_both_low():
    for vin, above in ((1e-3, True), (-1e-3, False)):
        made = mismatch.decision(decision_run(vin, 0.0, latch="low"), VDD)
        assert made.resolved and made.above == above


def test_latch_against_the_comparator_fails():
    with pytest.raises(mismatch.BenchError):
        mismatch.decision(decision_run(2e-3, 0.0, latch="against"), VDD)


@pytest.mark.parametrize("threshold", [-7.3e-3, 2.1e-3, 9.0e-3])
def test_threshold_from_two_decisions(threshold):
    first = mismatch.decision(decision_run(0.0, threshold), VDD)
    second_input = mismatch.STEP_V if threshold > 0 else -mismatch.STEP_V
    second = mismatch.decision(decision_run(second_input, threshold), VDD)
    assert mismatch.threshold([first, second]) == pytest.approx(threshold, abs=2e-6)


def test_threshold_in_either_order():
    one = mismatch.decision(decision_run(0.0, -3e-3), VDD)
    two = mismatch.decision(decision_run(-6e-3, -3e-3), VDD)
    assert mismatch.threshold([one, two]) == pytest.approx(-3e-3, abs=2e-6)
    three = mismatch.decision(decision_run(0.0, 3e-3), VDD)
    four = mismatch.decision(decision_run(6e-3, 3e-3), VDD)
    assert mismatch.threshold([three, four]) == pytest.approx(3e-3, abs=2e-6)


def test_undecided_input_is_the_threshold():
    first = mismatch.decision(decision_run(0.0, -4e-3), VDD)
    second = mismatch.decision(decision_run(-4e-3, -4e-3), VDD)
    assert not second.resolved
    assert mismatch.threshold([first, second]) == pytest.approx(-4e-3, abs=1e-9)


def test_second_input_on_the_wrong_side_fails():
    first = mismatch.decision(decision_run(0.0, -4e-3), VDD)
    second = mismatch.decision(decision_run(6e-3, -4e-3), VDD)
    with pytest.raises(mismatch.BenchError):
        mismatch.threshold([first, second])


def test_one_decision_fails():
    with pytest.raises(mismatch.BenchError):
        mismatch.threshold([mismatch.decision(decision_run(0.0, -4e-3), VDD)])


def test_runs_are_read_back(tmp_path):
    path = write_runs(tmp_path / "offset.dat", [decision_run(0.0, -3e-3), decision_run(-6e-3, -3e-3)])
    runs = mismatch.read_runs(path)
    assert len(runs) == 2
    assert mismatch.threshold([mismatch.decision(run, VDD) for run in runs]) == pytest.approx(-3e-3, abs=1e-5)


def test_missing_data_fails(tmp_path):
    with pytest.raises(mismatch.BenchError):
        mismatch.read_runs(tmp_path / "none.dat")
    path = write_runs(tmp_path / "offset.dat", [decision_run(0.0, -3e-3)], drop="v(xcore.cn)")
    with pytest.raises(mismatch.BenchError):
        mismatch.read_runs(path)


def test_garbled_data_fails(tmp_path):
    path = write_runs(tmp_path / "offset.dat", [decision_run(0.0, -3e-3)], garble=True)
    with pytest.raises(mismatch.BenchError):
        mismatch.read_runs(path)


def test_short_run_fails():
    run = decision_run(0.0, -3e-3)
    short = {name: values[:800] for name, values in run.items()}
    with pytest.raises(mismatch.BenchError):
        mismatch.decision(short, VDD)


# ------------------------------------------------------------------------------
# Golden calibration and command
# ------------------------------------------------------------------------------

def test_golden_calibration_of_a_skewed_sample():
    array = mismatch.read_array(currents_text(skewed(b11=1.5), skewed(b11=2.5, b10=-1.0)))
    device, result, before, after = mismatch.golden(array, -4e-3, seed=3)
    assert device.offset == pytest.approx(4e-3 / (array.gain * calibration.LSB_V), rel=1e-3)
    assert not result.failed
    assert before.worst > 0.9
    assert after.missing == [] and after.worst <= 0.55


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mismatch.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
