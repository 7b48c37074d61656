# ------------------------------------------------------------------------------
# test_calibration.py  Known answers for the golden calibration
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from scripts import calibration

NOISE = 0.6e-3 / calibration.LSB_V


def converter(offset=0.0, noise=NOISE, **errors):
    """A converter whose named capacitors (msb, second, third, redundant) carry errors in LSB."""
    weights = calibration.WEIGHTS.copy()
    for name, error in errors.items():
        weights[["msb", "second", "third", "redundant"].index(name)] += error
    return calibration.Converter(weights, offset, noise)


def run(device, seed, stimulus=None):
    return calibration.calibrate(device, stimulus or calibration.Stimulus(), np.random.default_rng(seed))


def table_steps(result):
    """T2[k] - T2[k-1] in LSB, k = 1..7."""
    return np.diff(result.table) / 2


# ------------------------------------------------------------------------------
# Converter transfer
# ------------------------------------------------------------------------------

def test_ideal_transfer_is_floor_of_twice_the_input():
    x = np.random.default_rng(5).uniform(-530, 530, 20000)
    x = x[np.abs(2 * x - np.round(2 * x)) > 1e-3]
    raw2, _ = converter(noise=0).convert(x)
    assert np.array_equal(raw2, np.clip(np.floor(2 * x + 1055), 0, 2111).astype(int))


def test_ideal_output_is_floor_plus_512_after_the_offset_step():
    x = np.array([-511.3, -0.7, 0.3, 0.9, 254.6, 511.2])
    raw2, top3 = converter(noise=0).convert(x)
    assert list(calibration.output_code(raw2, top3, np.ones(8, dtype=int))) == [0, 511, 512, 512, 766, 1023]


def test_offset_raises_the_code_by_twice_its_value():
    x = np.linspace(-400.3, 400.3, 41)
    plain, _ = converter(noise=0).convert(x)
    shifted, _ = converter(offset=3.0, noise=0).convert(x)
    assert np.array_equal(shifted - plain, np.full(len(x), 6))


def test_top_three_decisions_follow_the_segments():
    x = 128.0 * np.arange(8) - 463.3
    _, top3 = converter(noise=0).convert(x)
    assert list(top3) == list(range(8))


def test_heavy_msb_steps_the_raw_code_back():
    # The MSB decides at -14 LSB, where 515 units replace codes worth 512
    raw2, top3 = converter(noise=0, msb=3.0).convert(np.array([-14.25, -13.75]))
    assert list(top3) == [3, 4]
    assert list(raw2) == [1029, 1024]


def test_converter_rejects_bad_weights():
    with pytest.raises(calibration.CalibrationError):
        calibration.Converter(np.ones(11))
    with pytest.raises(calibration.CalibrationError):
        calibration.Converter(np.r_[calibration.WEIGHTS[:-1], math.nan])
    with pytest.raises(calibration.CalibrationError):
        calibration.Converter(offset=math.inf)


# ------------------------------------------------------------------------------
# Offset step
# ------------------------------------------------------------------------------

def test_offset_of_a_noiseless_ideal_converter():
    offset, error = calibration.measure_offset(converter(noise=0), None)
    assert (offset, error) == (-0.75, -48)
    assert calibration.offset_correction(error) == 1


def test_offset_follows_the_comparator_offset():
    offset, _ = calibration.measure_offset(converter(offset=4.3), np.random.default_rng(3))
    assert offset == pytest.approx(4.3 - 0.5, abs=0.15)
    offset, _ = calibration.measure_offset(converter(offset=-4.3), np.random.default_rng(3))
    assert offset == pytest.approx(-4.3 - 0.5, abs=0.15)


# ------------------------------------------------------------------------------
# Deviation formula and table
# ------------------------------------------------------------------------------

def expected_counts(mean, samples=calibration.HISTOGRAM, sigma=calibration.SIGMA):
    """Counts of an ideal converter without sampling error, input mean in raw LSB."""
    return np.array([samples * calibration.band(centre - 4, centre + 4, mean, sigma) for centre in calibration.CENTRES])


@pytest.mark.parametrize("offset", [-6.0, 0.0, 6.0])
def test_r2_offset_term_removes_the_moved_mean(offset):
    # O reads 0.5 LSB below the comparator offset, and the mean lies at 528 + O
    measured = offset - 0.5
    deviation = calibration.deviations(expected_counts(528 + measured), calibration.HISTOGRAM, measured)
    assert np.max(np.abs(deviation)) <= 0.1


def test_r2_offset_term_is_needed():
    deviation = calibration.deviations(expected_counts(534), calibration.HISTOGRAM, 0.0)
    assert np.max(np.abs(deviation)) > 0.25


def test_deviation_of_a_wide_bin():
    counts = expected_counts(528)
    counts[3] *= 1.375
    deviation = calibration.deviations(counts, calibration.HISTOGRAM, 0.0)

    # P^-1 is held with 12 fractional bits, as in the logic
    assert deviation[3] == pytest.approx(3.0, abs=1e-4)
    assert np.max(np.abs(np.delete(deviation, 3))) < 1e-4


def test_deviations_reject_garbled_counts():
    with pytest.raises(calibration.CalibrationError):
        calibration.deviations(np.ones(6), calibration.HISTOGRAM, 0.0)
    with pytest.raises(calibration.CalibrationError):
        calibration.deviations(np.ones(7), 0, 0.0)


def test_table_is_referred_to_segment_four():
    table = calibration.build_table([0.5, -1.0, 0.0, 3.0, 1.5, 0.0, -2.5], correction=1)
    assert list(table) == [-4, -3, -5, -5, 1, 4, 4, -1]


def test_table_rounds_each_step_to_half_an_lsb():
    table = calibration.build_table([0.24, -0.26, 0.0, 0.74, 0.0, 0.0, 0.26], correction=0)
    assert list(np.diff(table)) == [0, -1, 0, 1, 0, 0, 1]


# ------------------------------------------------------------------------------
# Whole calibration
# ------------------------------------------------------------------------------

def test_ideal_converter_gives_zero_corrections():
    result = run(converter(), 11)
    assert not result.failed
    assert list(result.table) == [1] * 8
    assert result.sigma == pytest.approx(256, rel=0.012)


def test_injected_segment_shifts_are_recovered():
    device = converter(msb=1.5, second=-1.0, third=0.5)
    result = run(device, 12)

    # D(k) = E(k) - E(k-1), with E the summed error of the top bits of segment k
    errors = np.array([sum(error for bit, error in zip((4, 2, 1), (1.5, -1.0, 0.5)) if k & bit) for k in range(8)])
    assert not result.failed
    assert list(table_steps(result)) == list(np.diff(errors))
    assert min(np.diff(errors)) < 0 < max(np.diff(errors))
    lin = calibration.calibrated_linearity(device, result.table)
    assert lin.missing == [] and lin.worst <= 0.5


def test_small_redundant_error_leaves_no_missing_code():
    device = converter(redundant=-0.3)
    result = run(device, 13)
    lin = calibration.calibrated_linearity(device, result.table)
    assert not result.failed
    assert lin.missing == [] and lin.worst <= 0.5


def test_redundant_error_stays_inside_the_segments():
    # The redundant capacitor switches inside every segment, so a 2 LSB error
    # leaves steps that no table addressed by the top three bits can remove
    device = converter(redundant=-2.0)
    result = run(device, 13)
    lin = calibration.calibrated_linearity(device, result.table)
    assert not result.failed
    assert len(lin.missing) >= 7


@pytest.mark.parametrize("offset", [0.5, -0.5])
def test_r1_half_lsb_offset_leaves_no_missing_code(offset):
    device = converter(offset=offset)
    result = run(device, 14)
    lin = calibration.calibrated_linearity(device, result.table)
    assert lin.missing == []
    assert lin.worst <= 0.5


@pytest.mark.parametrize("offset", [-6.0, 0.0, 6.0])
def test_r2_corrections_stay_zero_with_offset(offset):
    result = run(converter(offset=offset), 15)
    assert not result.failed
    assert np.all(table_steps(result) == 0)
    assert np.max(np.abs(result.deviation)) <= 0.25


def test_r4_heavy_msb_is_recovered_with_its_sign():
    device = converter(msb=3.0)
    result = run(device, 16)
    assert result.deviation[3] == pytest.approx(3.0, abs=0.25)
    assert table_steps(result)[3] == 3.0
    before = calibration.calibrated_linearity(device, np.full(8, result.table[4]))
    after = calibration.calibrated_linearity(device, result.table)
    assert before.worst > 0.9
    assert after.missing == [] and after.worst <= 0.5


def test_stuck_stimulus_sets_cal_fail():
    result = run(converter(offset=2.0), 17, calibration.Stimulus(sigma=0.0))
    assert result.att == calibration.ATT_FULL
    assert result.failed
    assert len(set(result.table)) == 1 and result.table[0] == calibration.offset_correction(round(result.offset * 64))


class StuckStimulus:
    """A generator output stuck at one differential level, whatever ATT selects."""

    def __init__(self, level):
        self.level = level
        self.sigma = 0.0

    def gain(self, att):
        return calibration.Stimulus().gain(att)

    def draw(self, att, count, rng):
        return np.full(count, self.level)


def test_stimulus_stuck_in_an_outer_interval_drives_att_to_zero():
    result = run(converter(), 21, StuckStimulus(-470.0))
    assert result.att == 0
    assert result.failed


def test_stimulus_far_above_target_ends_at_full_att():
    result = run(converter(), 18, calibration.Stimulus(sigma=5000.0))
    assert result.att == calibration.ATT_FULL
    assert result.failed


def test_check_rejects_both_ends_of_att_and_large_steps():
    small = np.zeros(7)
    assert calibration.accepted(1000, small)
    assert not calibration.accepted(0, small)
    assert not calibration.accepted(calibration.ATT_FULL, small)
    assert calibration.accepted(1000, np.r_[small[:6], -16.0])
    assert not calibration.accepted(1000, np.r_[small[:6], -16.01])
    assert not calibration.accepted(1000, np.r_[16.01, small[1:]])


@pytest.mark.xfail(strict=True, reason="a bin of 8 codes sees at most 4 LSB of overlap, so D(i) "
                   "stays within 4 LSB for any real step and the 16 LSB limit never trips")
def test_implausible_step_sets_cal_fail():
    result = run(converter(msb=20.0), 19)
    assert result.att not in (0, calibration.ATT_FULL)
    assert result.failed
    assert len(set(result.table)) == 1


def test_large_step_is_seen_as_half_a_bin():
    result = run(converter(msb=6.0), 20)
    assert result.deviation[3] == pytest.approx(calibration.BIN_WIDTH / 2, abs=0.3)


# ------------------------------------------------------------------------------
# Linearity measurement
# ------------------------------------------------------------------------------

def staircase(widths, step=1 / 256):
    """A ramp through codes 0..1023 with the given widths in LSB, ends 10 LSB wide."""
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    inputs = np.arange(0, edges[-1], step)
    return inputs, np.searchsorted(edges, inputs, side="right") - 1


def widths(**changes):
    width = np.ones(calibration.CODES)
    width[0] = width[-1] = 10
    for code, value in changes.items():
        width[int(code[1:])] = value
    return width


def test_ideal_staircase_has_zero_dnl():
    lin = calibration.linearity(*staircase(widths()))
    assert lin.worst == pytest.approx(0, abs=1e-9)
    assert lin.missing == []


@pytest.mark.parametrize("order", [(100, 700), (700, 100)])
def test_worst_dnl_in_either_order(order):
    # One code 0.6 LSB wide, another 0.8 LSB narrow, placed either way round
    lin = calibration.linearity(*staircase(widths(**{f"c{order[0]}": 1.6, f"c{order[1]}": 0.2})))
    assert lin.worst == pytest.approx(0.8, abs=0.02)
    assert lin.worst_code == order[1]
    assert lin.dnl[order[0] - 1] == pytest.approx(0.6, abs=0.02)
    assert lin.dnl[order[1] - 1] == pytest.approx(-0.8, abs=0.02)


def test_double_width_reads_one_lsb_not_two():
    lin = calibration.linearity(*staircase(widths(c512=2.0)))
    assert lin.worst == pytest.approx(1.0, abs=0.02)
    assert lin.worst_code == 512


def test_missing_code_is_listed():
    lin = calibration.linearity(*staircase(widths(c300=0.0, c301=2.0)))
    assert lin.missing == [300]
    assert lin.dnl[299] == pytest.approx(-1.0, abs=0.01)


def test_linearity_rejects_garbled_input():
    inputs, codes = staircase(widths())
    with pytest.raises(calibration.CalibrationError):
        calibration.linearity(inputs[:-1], codes)
    with pytest.raises(calibration.CalibrationError):
        calibration.linearity(inputs, codes + 0.5)
    with pytest.raises(calibration.CalibrationError):
        calibration.linearity(inputs[::-1], codes)
    with pytest.raises(calibration.CalibrationError):
        calibration.linearity(inputs, np.where(codes == 5, 2000, codes))
    bad = inputs.copy()
    bad[10] = math.nan
    with pytest.raises(calibration.CalibrationError):
        calibration.linearity(bad, codes)


def test_linearity_rejects_missing_input():
    with pytest.raises(calibration.CalibrationError):
        calibration.linearity([], [])
    inputs, codes = staircase(widths())
    inside = (codes > 0) & (codes < 1023)
    with pytest.raises(calibration.CalibrationError):
        calibration.linearity(inputs[inside], codes[inside])


# ------------------------------------------------------------------------------
# Spread command
# ------------------------------------------------------------------------------

def test_spread_command_prints_every_boundary(capsys):
    assert calibration.main(["spread", "--seeds", "2"]) == 0
    out = capsys.readouterr().out
    rows = [line.split() for line in out.splitlines() if line.split() and line.split()[0].isdigit()]
    assert [int(row[1]) for row in rows] == [128 * i for i in range(1, 8)]
    assert "sigma error" in out


def test_spread_command_refuses_one_seed(capsys):
    assert calibration.main(["spread", "--seeds", "1"]) == 1
