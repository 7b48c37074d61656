# ------------------------------------------------------------------------------
# test_sampled_sigma.py  Known answers for the sampled sigma of the calibration path
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from scripts import calcodes, sampled_sigma

VDDD = 1.2


def time_domain_amplitude(frequency, att, periods=60):
    """Steady-state sample amplitude from the step-by-step charge model of calcodes."""
    time = np.arange(0, periods * 1e-6, 1e-9)
    phase = np.mod(time, 1e-6)
    sample = np.where((phase > 32e-9) & (phase < 156e-9), VDDD, 0.0)
    cal_sel = np.full_like(time, VDDD)
    samples = []
    for shift in (0.0, math.pi / 2):
        vgng = np.sin(2 * math.pi * frequency * time + shift)
        samples.append([value for _, value in calcodes.predicted_samples(time, vgng, sample, cal_sel, [(0.0, att)])])
    last = np.array(samples)[:, -4:]
    return float(np.max(np.hypot(last[0], last[1])))


@pytest.mark.parametrize("frequency, att", [(250e3, 0x800), (400e3, 0x100), (60e3, 0xFFF)])
def test_transfer_matches_the_charge_model(frequency, att):
    expected = time_domain_amplitude(frequency, att)
    found = abs(complex(sampled_sigma.transfer(frequency, att)))
    assert found == pytest.approx(expected, rel=0.03)


def test_low_frequencies_do_not_reach_the_sample():
    h = abs(complex(sampled_sigma.transfer(100.0, 0xFFF)))
    assert h < 0.01


def test_samples_after_a_step_decay_by_the_pole():
    # after one step in the window, each sample is the previous times
    # b^2 exp(-T/tau)
    att = 0x100
    time = np.arange(0, 8e-6, 1e-9)
    phase = np.mod(time, 1e-6)
    sample = np.where((phase > 32e-9) & (phase < 156e-9), VDDD, 0.0)
    vgng = np.where(time > 1.1e-6, 0.2, 0.0)
    samples = calcodes.predicted_samples(time, vgng, sample, np.full_like(time, VDDD), [(0.0, att)])
    s = calcodes.selected_farad(att)
    total = s + calcodes.CP_FARAD + calcodes.dummy_farad()
    b = (s + calcodes.CP_FARAD) / total
    tau = calcodes.BIAS_OHM * total
    pole = b * b * math.exp(-1e-6 / tau)
    values = [value for _, value in samples]
    assert values[3] / values[2] == pytest.approx(pole, rel=0.01)
    assert values[5] / values[4] == pytest.approx(pole, rel=0.01)


def test_sigma_grows_with_the_code_and_doubles_with_the_density():
    frequency = np.logspace(1, 8, 500)
    density = np.where(frequency < 1e6, 20e-6, 0.0)
    low = sampled_sigma.sampled_sigma_lsb(frequency, density, 0x100)
    high = sampled_sigma.sampled_sigma_lsb(frequency, density, 0x800)
    assert high > 2 * low
    assert sampled_sigma.sampled_sigma_lsb(frequency, 2 * density, 0x800) == pytest.approx(2 * high, rel=1e-9)


def test_search_finds_the_largest_code_under_the_target():
    sigma_of = lambda att: att / 8.0
    assert sampled_sigma.search(sigma_of, target=256) == 2048
    assert sampled_sigma.search(lambda att: att * 1.0, target=4095) == 4095
    assert sampled_sigma.search(lambda att: att * 1.0 + 1, target=0.5) == 0


def test_spare_codes_shrink_near_the_end_of_the_range():
    frequency = np.logspace(1, 8, 400)
    density = np.where(frequency < 1e6, 1.0, 0.0)
    sigma_max = sampled_sigma.sampled_sigma_lsb(frequency, density, 0xFFF)
    ample = sampled_sigma.reach(frequency, density * 2 * 256 / sigma_max)[2]
    short = sampled_sigma.reach(frequency, density * 0.9 * 256 / sigma_max)[2]
    assert ample > 100
    assert short == 0


def measured_values(scale_coupling=1.0, load=None):
    drawn = sampled_sigma.Attenuator.drawn()
    values = {"att_load_farad": drawn.load if load is None else load, "att_dummy_farad": drawn.dummy,
              "out_bias_ohm": drawn.bias}
    for index, bit in enumerate(range(11, -1, -1)):
        values[f"att_coupling_farad{bit}"] = scale_coupling * drawn.coupling[index]
        values[f"att_farad{bit}"] = drawn.selected[index]
    return values


def test_measured_attenuator_with_drawn_values_gives_the_drawn_sigma():
    frequency = np.logspace(1, 8, 400)
    density = np.where(frequency < 1e6, 30e-6, 0.0)
    drawn = sampled_sigma.sampled_sigma_lsb(frequency, density, 0xFFF)
    measured = sampled_sigma.Attenuator.measured(measured_values())
    assert sampled_sigma.sampled_sigma_lsb(frequency, density, 0xFFF, measured) == pytest.approx(drawn, rel=1e-12)


def test_coupling_scales_the_sigma_and_load_lowers_it():
    frequency = np.logspace(1, 8, 400)
    density = np.where(frequency < 1e6, 30e-6, 0.0)
    base = sampled_sigma.Attenuator.measured(measured_values())
    weak = sampled_sigma.Attenuator.measured(measured_values(scale_coupling=0.9))
    heavy = sampled_sigma.Attenuator.measured(measured_values(load=base.load + 1e-12))
    sigma = sampled_sigma.sampled_sigma_lsb(frequency, density, 0xFFF, base)
    assert sampled_sigma.sampled_sigma_lsb(frequency, density, 0xFFF, weak) == pytest.approx(0.9 * sigma, rel=1e-9)
    assert sampled_sigma.sampled_sigma_lsb(frequency, density, 0xFFF, heavy) < 0.97 * sigma


def test_reach_falls_with_a_weaker_coupling_at_the_corner():
    frequency = np.logspace(1, 8, 400)
    density = np.where(frequency < 1e6, 1.0, 0.0)
    base = sampled_sigma.Attenuator.measured(measured_values())
    sigma_max = sampled_sigma.sampled_sigma_lsb(frequency, density, 0xFFF, base)
    density = density * 1.05 * 256 / sigma_max
    strong = sampled_sigma.reach(frequency, density, base)
    weak = sampled_sigma.reach(frequency, density, sampled_sigma.Attenuator.measured(measured_values(0.95)))
    assert strong[2] > 0 and weak[2] == 0
    assert weak[1] > strong[1]


def test_implausible_attenuator_fails():
    values = measured_values()
    values["att_dummy_farad"] = values["att_load_farad"] * 1.1
    with pytest.raises(ValueError):
        sampled_sigma.Attenuator.measured(values)
    values = measured_values()
    del values["att_coupling_farad3"]
    with pytest.raises(KeyError):
        sampled_sigma.Attenuator.measured(values)


def write_spectrum(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spectrum_reads_and_bad_spectra_fail(tmp_path):
    good = ["frequency onoise_spectrum"] + [f"{10 ** (1 + k / 10):.6e} 1e-5" for k in range(20)]
    frequency, density = sampled_sigma.read_spectrum(write_spectrum(tmp_path / "good.dat", good))
    assert len(frequency) == 20 and density[0] == 1e-5
    with pytest.raises(sampled_sigma.SpectrumError):
        sampled_sigma.read_spectrum(write_spectrum(tmp_path / "garbled.dat", good[:5] + ["1e3 x"] + good[5:]))
    with pytest.raises(sampled_sigma.SpectrumError):
        sampled_sigma.read_spectrum(write_spectrum(tmp_path / "header.dat", ["frequency v(out)"] + good[1:]))
    with pytest.raises(sampled_sigma.SpectrumError):
        sampled_sigma.read_spectrum(write_spectrum(tmp_path / "order.dat", [good[0]] + good[1:][::-1]))
    with pytest.raises(OSError):
        sampled_sigma.read_spectrum(tmp_path / "missing.dat")
