# ------------------------------------------------------------------------------
# test_model_run.py  Records of the model and the replay of a calibration
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from scripts import calibration, logic_bench, model_run


def test_figures_are_read_and_garbled_ones_fail():
    assert model_run.read_figures("run1_att = 3104\nnoise\nsigma = 256.5\n") == {"run1_att": 3104.0, "sigma": 256.5}
    with pytest.raises(model_run.ModelError):
        model_run.read_figures("run1_att = 31x4\n")


def test_plusargs_refuse_a_value_that_is_not_finite():
    assert model_run.plusargs({"top_gain": 0.98}) == ["+top_gain=0.98"]
    with pytest.raises(model_run.ModelError):
        model_run.plusargs({"top_gain": math.nan})


def write_ramp(path, counts, samples=None):
    samples = sum(counts) if samples is None else samples
    path.write_text(f"ramp_from_lsb -536.0\nramp_step_lsb 0.015625\nsamples {samples}\n"
                    + "".join(f"{count}\n" for count in counts))


def test_ramp_record_round_trip_and_failures(tmp_path):
    counts = [64] * 1024
    write_ramp(tmp_path / "r.hist", counts)
    ramp = model_run.read_ramp(tmp_path / "r.hist")
    assert ramp.start == -536.0 and ramp.step == 0.015625 and ramp.counts.sum() == 65536
    write_ramp(tmp_path / "short.hist", counts[:1000])
    write_ramp(tmp_path / "sum.hist", counts, samples=65535)
    (tmp_path / "garbled.hist").write_text("ramp_from_lsb x\n")
    for name in ("short.hist", "sum.hist", "garbled.hist", "absent.hist"):
        with pytest.raises(model_run.ModelError):
            model_run.read_ramp(tmp_path / name)


def test_sine_record_must_hold_its_length(tmp_path):
    (tmp_path / "s.txt").write_text("samples 3\ncycles 1\n1\n2\n3\n")
    codes, cycles = model_run.read_sine(tmp_path / "s.txt")
    assert codes.tolist() == [1, 2, 3] and cycles == 1
    (tmp_path / "s.txt").write_text("samples 4\ncycles 1\n1\n2\n3\n")
    with pytest.raises(model_run.ModelError):
        model_run.read_sine(tmp_path / "s.txt")


def test_raw_record_decodes_state_zero_and_code(tmp_path):
    # state 1 in ZERO mode with raw code 1055, then state 4 with raw code 2
    (tmp_path / "r.bin").write_bytes(bytes([1 << 5 | 1 << 4 | 1055 >> 8, 1055 & 255, 4 << 5, 2]))
    states, zero, raw2 = model_run.read_raw(tmp_path / "r.bin")
    assert states.tolist() == [1, 4] and zero.tolist() == [1, 0] and raw2.tolist() == [1055, 2]
    (tmp_path / "odd.bin").write_bytes(bytes([1, 2, 3]))
    with pytest.raises(model_run.ModelError):
        model_run.read_raw(tmp_path / "odd.bin")


# ------------------------------------------------------------------------------
# Replay
# ------------------------------------------------------------------------------

def recorded(rng, stuck=False, offset_codes=1055):
    """A calibration record of an ideal converter, the search seeing the target sigma at every trial."""
    converter = calibration.Converter()
    search = rng.normal(0, 256, sum(calibration.SEARCH_STEPS))
    histogram = rng.normal(0, 256, calibration.HISTOGRAM)
    if stuck:
        search[:] = 0.0
        histogram[:] = 0.0
    raw = [np.full(calibration.OFFSET_CONVERSIONS, offset_codes), converter.convert(search)[0],
           converter.convert(histogram)[0]]
    states = [np.full(len(raw[0]), calibration.STATE_OFFSET), np.full(len(raw[1]), calibration.STATE_SEARCH),
              np.full(len(raw[2]), calibration.STATE_HISTOGRAM)]
    zero = [np.ones(len(raw[0])), np.zeros(len(raw[1])), np.zeros(len(raw[2]))]
    return np.concatenate(states), np.concatenate(zero), np.concatenate(raw)


def test_replay_of_an_ideal_record_gives_the_offset_table():
    states, zero, raw2 = recorded(np.random.default_rng(4), offset_codes=1057)
    result = calibration.replay(states, zero, raw2)
    correction = calibration.offset_correction(32 * 1057 - calibration.OFFSET_ZERO_SUM)
    assert not result.failed
    assert np.all(np.abs(result.deviation) < 0.3)
    assert np.all(result.table == correction) and correction == -2


def test_replay_of_a_stuck_record_fails():
    result = calibration.replay(*recorded(np.random.default_rng(5), stuck=True))
    assert result.att == calibration.ATT_FULL and result.failed


def test_replay_refuses_a_short_record():
    states, zero, raw2 = recorded(np.random.default_rng(6))
    with pytest.raises(calibration.CalibrationError):
        calibration.replay(states[:-1], zero[:-1], raw2[:-1])


def test_runs_split_where_the_offset_step_begins_again():
    states = np.array([1, 1, 2, 3, 4, 4, 1, 1, 3, 4])
    runs = logic_bench.split_runs(states, states * 0, states)
    assert [run[0].tolist() for run in runs] == [[1, 1, 2, 3, 4, 4], [1, 1, 3, 4]]


def test_spare_codes_count_to_the_nearer_end():
    from scripts import model_bench
    assert model_bench.spare_codes(4072) == 23
    assert model_bench.spare_codes(5) == 5
    assert model_bench.spare_codes(2048) == 2047
    for wrong in (-1, 4096):
        with pytest.raises(model_bench.BenchError):
            model_bench.spare_codes(wrong)
