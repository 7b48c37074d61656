# ------------------------------------------------------------------------------
# test_calpath_transfer.py  Known answers for the check of the sampled transfer
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from scripts import calcodes, calpath_transfer

VDDD = 1.08


def write_run(tmp_path, gain=1.0, garble=False, scale=1.0):
    time = np.arange(0, 12e-6, 1e-9)
    phase = np.mod(time + 100e-9, 1e-6)
    sample = np.where((phase < 156.25e-9) | (phase > 931.25e-9), VDDD, 0.0)
    vgng = scale * 0.6 * np.sin(2 * math.pi * 310e3 * time) + scale * 0.3 * np.sin(2 * math.pi * 740e3 * time + 1)
    columns = {"time": time, "v(gngp)": 1.5 + vgng / 2, "v(gngn)": 1.5 - vgng / 2, "v(sample)": sample,
               "v(cal_sel)": np.full_like(time, VDDD), "v(vddd)": np.full_like(time, VDDD)}
    lines = [" ".join(calpath_transfer.COLUMNS)]
    lines += [" ".join(f"{columns[name][row]:.9e}" for name in calpath_transfer.COLUMNS) for row in range(len(time))]
    if garble:
        lines[100] = "1e-7 nan?"
    waves_path = tmp_path / "calpath.dat"
    waves_path.write_text("\n".join(lines) + "\n")

    samples = calcodes.predicted_samples(time, vgng, sample, columns["v(cal_sel)"], [(0.0, calpath_transfer.ATT)])
    log = []
    for conversion in range(2, 11):
        value = [v for when, v in samples if when < conversion * 1e-6 + calpath_transfer.TEST_DELAY][-1]
        log.append(f"conversion {conversion} code {gain * value / calcodes.LSB + 4.0} out 0 gain 0.9 carried 0")
    log_path = tmp_path / "run.log"
    log_path.write_text("\n".join(log) + "\n")
    return waves_path, log_path


def run(tmp_path, capsys, **options):
    waves, log = write_run(tmp_path, **options)
    status = calpath_transfer.main([str(waves), str(log)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}


def test_codes_on_the_model_give_no_error(tmp_path, capsys):
    status, figures = run(tmp_path, capsys)
    assert status == 0
    assert abs(figures["transfer_gain_error_pct"]) < 0.1
    assert figures["transfer_residual_lsb"] < 0.1


def test_codes_twice_the_model_give_a_hundred_percent(tmp_path, capsys):
    status, figures = run(tmp_path, capsys, gain=2.0)
    assert figures["transfer_gain_error_pct"] == pytest.approx(100, abs=0.5)


def test_half_the_model_gives_minus_fifty_percent(tmp_path, capsys):
    status, figures = run(tmp_path, capsys, gain=0.5)
    assert figures["transfer_gain_error_pct"] == pytest.approx(-50, abs=0.5)


def test_garbled_waveform_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, garble=True)[0] == 1


def test_log_without_codes_fails(tmp_path, capsys):
    waves, log = write_run(tmp_path)
    log.write_text("conversion 4 code 1.0\n")
    assert calpath_transfer.main([str(waves), str(log)]) == 1


def test_samples_beyond_full_scale_are_left_out_and_counted(tmp_path, capsys):
    status, figures = run(tmp_path, capsys, scale=2.5)
    assert status == 0
    assert figures["transfer_excluded"] >= 1
    assert abs(figures["transfer_gain_error_pct"]) < 0.1


def test_codes_inside_full_scale_leave_nothing_out(tmp_path, capsys):
    status, figures = run(tmp_path, capsys)
    assert figures["transfer_excluded"] == 0
