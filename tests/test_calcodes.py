# ------------------------------------------------------------------------------
# test_calcodes.py  Known answers for the calibration-mode code check
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from scripts import calcodes

VDDD = 1.2
PERIOD = 1e-6
STEP = 1e-9


def timing(conversions):
    time = np.arange(0, conversions * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    sample = np.where((phase > 0.03e-6) & (phase < 0.155e-6), VDDD, 0.0)
    cal_sel = np.where(time >= PERIOD, VDDD, 0.0)
    strobe = np.where((phase > 0.9e-6) & (phase < 0.96e-6), VDDD, 0.0)
    return time, sample, cal_sel, strobe


def out_wave(time, vgng, settings, strobe_ends, gain=1.0):
    """OUT as the attenuator drives it between samplings, with the setting of each conversion."""
    out = np.zeros_like(time)
    c0 = calcodes.dummy_farad()
    for k in range(1, len(time)):
        index = np.searchsorted(strobe_ends, time[k]) - 1
        att = settings[index // calcodes.CONVERSIONS_PER_SETTING] if 0 <= index < 3 * calcodes.CONVERSIONS_PER_SETTING else 0
        s = calcodes.selected_farad(att)
        total = s + calcodes.CP_FARAD + c0
        out[k] = out[k - 1] * math.exp(-STEP / (calcodes.BIAS_OHM * total)) + gain * s / total * (vgng[k] - vgng[k - 1])
    return out


def write_run(path, gain=1.0, swap_settings=False, drop=None, garble=False, offset_lsb=3.0, code_shift=0.0):
    """A run whose OUT follows the attenuator, times gain, and whose codes are OUT at each sampling."""
    conversions = 1 + len(calcodes.SETTINGS) * calcodes.CONVERSIONS_PER_SETTING
    time, sample, cal_sel, strobe = timing(conversions + 1)
    # small enough that OUT stays inside the scale at ATT11
    vgng = 0.5 * np.sin(2 * math.pi * 250e3 * time + 0.3)
    settings = calcodes.SETTINGS[::-1] if swap_settings else calcodes.SETTINGS
    strobe_ends = np.array([k * PERIOD + 0.96e-6 for k in range(conversions)])
    out = out_wave(time, vgng, settings, strobe_ends, gain)
    falls = calcodes.crossings(time, sample, VDDD / 2, rising=False)
    falls = falls[falls > PERIOD]
    codes = [offset_lsb] + [float(np.interp(when, time, out)) / calcodes.LSB + offset_lsb + code_shift
                            for when in falls[:conversions - 1]]

    columns = {name: np.zeros_like(time) for name in calcodes.COLUMNS}
    columns["time"] = time
    columns["v(vddd)"][:] = VDDD
    columns["v(strobe)"] = strobe
    columns["v(xanalog.gngp)"] = 1.65 + vgng / 2
    columns["v(xanalog.gngn)"] = 1.65 - vgng / 2
    columns["v(xanalog.sample)"] = sample
    columns["v(xanalog.cal_sel)"] = cal_sel
    columns["v(xanalog.calp)"] = 0.6 + out / 2
    columns["v(xanalog.caln)"] = 0.6 - out / 2
    for k, code in enumerate(codes):
        raw = int(round(2 * code + calcodes.RAW_MID))
        held = (time >= k * PERIOD + 0.9e-6) & (time < (k + 1) * PERIOD + 0.9e-6)
        for bit in range(12):
            if raw >> bit & 1:
                columns[f"v(r{bit})"][held] = VDDD
    names = [name for name in calcodes.COLUMNS if name != drop]
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][row]:.9e}" for name in names) for row in range(len(time))]
    if garble:
        lines[len(lines) // 2] = "2.0e-6 x"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_step_in_window_is_sampled_with_attenuator_gain():
    time, sample, cal_sel, _ = timing(3)
    vgng = np.where(np.mod(time, PERIOD) > 0.1e-6, 0.1, 0.0) * (time > PERIOD)
    vgng[time > 1.5 * PERIOD] = 0.1
    samples = calcodes.predicted_samples(time, vgng, sample, cal_sel, [(0.0, 0x800)])
    s = calcodes.selected_farad(0x800)
    c0 = calcodes.dummy_farad()
    a = s / (s + calcodes.CP_FARAD + c0)
    first = samples[0][1]
    # the 1 Mohm bias takes about 1% over the 55 ns from the step to the sample
    assert first == pytest.approx(0.1 * a, rel=2e-2)


def test_constant_input_gives_no_sample():
    time, sample, cal_sel, _ = timing(3)
    samples = calcodes.predicted_samples(time, np.full_like(time, 0.3), sample, cal_sel, [(0.0, 0x100)])
    assert all(abs(value) < 1e-12 for _, value in samples)


def test_dac_carries_no_previous_sample_to_out():
    # a step before the first sampling only, then a still generator: each
    # sample is the last one shared twice with the load of C0 and decayed
    time, sample, cal_sel, _ = timing(5)
    vgng = np.where(time > 1.1e-6, 0.2, 0.0)
    samples = calcodes.predicted_samples(time, vgng, sample, cal_sel, [(0.0, 0x400)])
    s = calcodes.selected_farad(0x400)
    total = s + calcodes.CP_FARAD + calcodes.dummy_farad()
    kept = ((s + calcodes.CP_FARAD) / total) ** 2 * math.exp(-PERIOD / (calcodes.BIAS_OHM * total))
    values = [value for _, value in samples]
    assert values[2] / values[1] == pytest.approx(kept, rel=1e-3)
    assert values[3] / values[2] == pytest.approx(kept, rel=1e-3)


def test_larger_capacitor_gives_larger_sample():
    time, sample, cal_sel, _ = timing(3)
    vgng = 0.5 * np.sin(2 * math.pi * 250e3 * time)
    large = calcodes.predicted_samples(time, vgng, sample, cal_sel, [(0.0, 0x800)])
    small = calcodes.predicted_samples(time, vgng, sample, cal_sel, [(0.0, 0x020)])
    assert abs(large[1][1]) > 5 * abs(small[1][1])


def test_matching_run_has_no_error(tmp_path):
    codes, sampled, offset, errors, code_errors = calcodes.analyse(calcodes.read_waveforms(write_run(tmp_path / "run.dat"), calcodes.COLUMNS))
    assert offset == pytest.approx(3.0, abs=0.01)
    assert max(abs(error) for error in errors) < 1.0
    # codes are whole half LSBs
    assert max(abs(error) for error in code_errors) <= 0.26


def test_gain_of_two_is_a_hundred_percent(tmp_path):
    errors = calcodes.analyse(calcodes.read_waveforms(write_run(tmp_path / "run.dat", gain=2.0), calcodes.COLUMNS))[3]
    assert all(error == pytest.approx(100, abs=2) for error in errors)


def test_half_gain_is_minus_fifty_percent(tmp_path):
    errors = calcodes.analyse(calcodes.read_waveforms(write_run(tmp_path / "run.dat", gain=0.5), calcodes.COLUMNS))[3]
    assert all(error == pytest.approx(-50, abs=1) for error in errors)


def test_settings_in_reverse_order_fail(tmp_path):
    errors = calcodes.analyse(calcodes.read_waveforms(write_run(tmp_path / "run.dat", swap_settings=True), calcodes.COLUMNS))[3]
    assert max(abs(error) for error in errors) > 25


def test_codes_off_by_three_lsb_show(tmp_path):
    code_errors = calcodes.analyse(calcodes.read_waveforms(write_run(tmp_path / "run.dat", code_shift=3.0), calcodes.COLUMNS))[4]
    assert max(code_errors) == pytest.approx(3.0, abs=0.3)
    assert min(code_errors) > 2.5


def test_missing_column_fails(tmp_path):
    with pytest.raises(calcodes.WaveformError):
        calcodes.read_waveforms(write_run(tmp_path / "run.dat", drop="v(strobe)"), calcodes.COLUMNS)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(calcodes.WaveformError):
        calcodes.read_waveforms(write_run(tmp_path / "run.dat", garble=True), calcodes.COLUMNS)


def test_short_run_fails(tmp_path):
    path = write_run(tmp_path / "run.dat")
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:len(lines) // 3]) + "\n")
    with pytest.raises(calcodes.WaveformError):
        calcodes.analyse(calcodes.read_waveforms(path, calcodes.COLUMNS))


def test_capacitors_follow_the_netlist(tmp_path):
    sizes, dummy = calcodes.attenuator_capacitors()
    assert len(sizes) == 12 and sizes[0][0] > sizes[1][0] > sizes[11][0]
    assert calcodes.selected_farad(0x800) > 1.6 * calcodes.selected_farad(0x400)
    assert calcodes.dummy_farad() > 2e-12
    broken = tmp_path / "attenuator.spice"
    broken.write_text("XCP11 SWP11 INP cap_cmim w=1u l=1u\n")
    with pytest.raises(ValueError):
        calcodes.attenuator_capacitors(broken)
