# ------------------------------------------------------------------------------
# test_model_parameters.py  Known answers for the model parameter bench
# ------------------------------------------------------------------------------

import collections
import math

import numpy as np
import pytest

from scripts import mismatch
from scripts import model_parameters as parameters
from scripts.mismatch import BenchError


def plausible(blocks=parameters.GROUPS):
    values = collections.OrderedDict()
    for name in parameters.names(blocks):
        low, high = parameters.bounds(name)
        values[name] = math.sqrt(low * high) if low > 0 else (low + high) / 2
    return values


# ------------------------------------------------------------------------------
# Parameter file and ranges
# ------------------------------------------------------------------------------

def test_file_round_trip_keeps_order_and_values(tmp_path):
    values = plausible()
    values["comparator_offset_v"] = -3.2e-3
    parameters.write_parameters(tmp_path / "model.params", values)
    found = parameters.read_parameters(tmp_path / "model.params")
    assert list(found) == list(values)
    for name, value in values.items():
        assert found[name] == pytest.approx(value, rel=1e-8)
    parameters.check(found)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("top_gain 0.98\nout_bias_ohm 1e6x\n")
    with pytest.raises(BenchError):
        parameters.read_parameters(path)
    path.write_text("top_gain 0.98\ntop_gain 0.97\n")
    with pytest.raises(BenchError):
        parameters.read_parameters(path)


def test_value_outside_its_range_fails():
    for name, value in (("top_gain", 1.2), ("out_bias_ohm", 1e5), ("weight_n9", 640.0), ("weight_p8", -1.0),
                        ("att_farad11", 0.5 * parameters.selected_farad(0x800)), ("comparator_delay_s", math.nan)):
        values = plausible()
        values[name] = value
        with pytest.raises(BenchError, match=name):
            parameters.check(values)


def test_missing_or_unexpected_name_fails():
    values = plausible()
    del values["cal_tau2"]
    with pytest.raises(BenchError, match="cal_tau2"):
        parameters.check(values)
    values = plausible(["dac", "comparator"])
    parameters.check(values, ["dac", "comparator"])
    with pytest.raises(BenchError, match="comparator_noise_v"):
        parameters.check(values, ["dac", "comparator", "noise"])
    values["sampler_tau_s"] = 3e-9
    with pytest.raises(BenchError, match="sampler_tau_s"):
        parameters.check(values, ["dac", "comparator"])


# ------------------------------------------------------------------------------
# Generator spectrum
# ------------------------------------------------------------------------------

def synthetic_density(zeros, poles, scale=1e-3):
    frequency = np.logspace(1, np.log10(200e6), 290)
    return frequency, scale * np.sqrt(parameters.shape(frequency, zeros, poles))


@pytest.mark.parametrize("zeros, poles", [((1e3, 3e3), (200e3, 600e3, 3e6)),
                                          ((800.0, 800.0), (1.2e6, 1.5e6, 5e6)),
                                          ((2e3, 9e3), (150e3, 900e3, 9e6)),
                                          ((1.3e3, 30e3), (250e3, 800e3, 1.2e6)),
                                          ((30e3, 30e3), (300e3, 900e3, 2e6))])
def test_spectrum_fit_recovers_zeros_and_poles(zeros, poles):
    frequency, density = synthetic_density(zeros, poles)
    found_zeros, found_poles, error = parameters.fit_spectrum(frequency, density)
    assert np.allclose(found_zeros, zeros, rtol=0.05)
    assert np.allclose(found_poles, poles, rtol=0.05)
    assert error < 0.1


def test_spectrum_fit_reports_its_error():
    # a resonance that the form cannot follow
    frequency, density = synthetic_density((2e3, 3e3), (400e3, 1e6, 3e6))
    density = density * (1 + 3 * np.exp(-np.log(frequency / 50e3) ** 2 / 0.02))
    assert parameters.fit_spectrum(frequency, density)[2] > 0.5


def crossed_density(frequency):
    """The source through the chain, the stage-2 coupling resistor's own noise and a floor with one pole.

    The coupling resistor's noise, low-passed by its capacitor and
    high-passed by the second servo, stands above the chain near 3 kHz and
    leaves the density falling by about 6 dB up to the poles, as at ff_hot_low_wcs.
    """
    chain = 1.6e-6 * parameters.shape(frequency, (2.2e3, 2.2e3), (490e3, 490e3, 490e3))
    coupling = 6.8e-5 * parameters.shape(frequency, (3.2e3, 3.2e3), (3.2e3, 3.2e3))
    floor = 8e-11 * parameters.shape(frequency, (), (125e3,))
    return np.sqrt(chain + coupling + floor)


def test_spectrum_fit_of_the_crossed_shape_keeps_zeros_below_poles():
    # fitted without the order held, this shape puts a zero near 197 kHz and a pole near 1.25 kHz
    frequency = np.logspace(1, np.log10(200e6), 290)
    zeros, poles, error = parameters.fit_spectrum(frequency, crossed_density(frequency))
    assert max(zeros) < 5e3 and min(poles) > 100e3
    for index, zero in enumerate(zeros, start=1):
        low, high = parameters.bounds(f"gng_zero{index}_hz")
        assert low <= zero <= high
    for index, pole in enumerate(poles, start=1):
        low, high = parameters.bounds(f"gng_pole{index}_hz")
        assert low <= pole <= high
    assert 1.0 < error < parameters.FIT_ERROR_DB


def test_garbled_or_short_spectrum_fails():
    frequency, density = synthetic_density((1e3, 3e3), (200e3, 600e3, 3e6))
    inside = (frequency > 1e3) & (frequency < 3e3)
    with pytest.raises(BenchError, match="too few"):
        parameters.fit_spectrum(frequency[inside], density[inside])
    with pytest.raises(BenchError, match="too few"):
        parameters.fit_spectrum(frequency, np.where(frequency > 1e5, 0.0, density))
    with pytest.raises(BenchError, match="peak"):
        parameters.fit_spectrum(frequency, 1e-3 / np.sqrt(frequency))
    random = np.random.default_rng(7)
    with pytest.raises(BenchError, match="rms"):
        parameters.fit_spectrum(frequency, density * np.exp(random.normal(0, 1.5, len(frequency))))


def write_spectrum(path, frequency, density, header="frequency onoise_spectrum"):
    rows = "".join(f" {f:.10e} {d:.10e}\n" for f, d in zip(frequency, density))
    path.write_text(f" {header}\n{rows}")


def test_generator_entries_from_a_noise_file(tmp_path):
    frequency, density = synthetic_density((1e3, 3e3), (200e3, 600e3, 3e6))
    write_spectrum(tmp_path / "sampled_sigma.dat", frequency, density)
    values, error = parameters.generator_entries(tmp_path / "sampled_sigma.dat", 0.7)
    assert values["gng_sigma_v"] == 0.7
    assert values["gng_pole3_hz"] == pytest.approx(3e6, rel=0.05)
    assert values["gng_zero1_hz"] == pytest.approx(1e3, rel=0.05)
    assert error < 0.1


def test_garbled_noise_file_fails(tmp_path):
    frequency, density = synthetic_density((1e3, 3e3), (200e3, 600e3, 3e6))
    path = tmp_path / "sampled_sigma.dat"
    write_spectrum(path, frequency, density)
    lines = path.read_text().splitlines()
    lines[40] = " 1.0e+05 garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        parameters.generator_entries(path, 0.7)
    write_spectrum(path, frequency, density, header="frequency inoise_total")
    with pytest.raises(BenchError):
        parameters.generator_entries(path, 0.7)
    with pytest.raises(BenchError):
        parameters.generator_entries(tmp_path / "absent.dat", 0.7)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [4.5e-9, 9e-9])
def test_step_fit_finds_the_time_constant(tau):
    # the run ends before a slow corner has settled, and the start is not settled either
    time = np.arange(0, 70e-9, 0.5e-9)
    charge = np.where(time < 20e-9, -0.17, 0.2 - 0.37 * np.exp(-(time - 20e-9) / tau))
    assert parameters.step_tau(time, charge) == pytest.approx(tau, rel=0.01)


def test_step_fit_fails_off_the_input():
    time = np.arange(0, 70e-9, 0.5e-9)
    charge = np.where(time < 20e-9, -0.2, 0.2 - 0.4 * np.exp(-(time - 20e-9) / 4.5e-9))
    with pytest.raises(BenchError):
        parameters.step_tau(time, 0.5 * charge)
    with pytest.raises(BenchError):
        parameters.step_tau(time, -charge)


def phasors(tau, hertz=1e6, top=0.0):
    """Bottom plates lagging OUT by one pole, top plates moving by top, both sides."""
    lag = 1 / (1 + 2j * math.pi * hertz * tau)
    nodes = {"outp": 1.0, "outn": -1.0, "topp": top, "topn": -top}
    for bit in mismatch.BITS:
        nodes[f"bp{bit}"] = lag
        nodes[f"bn{bit}"] = -lag
    return nodes


def test_settling_tau_of_one_pole():
    assert parameters.settling_tau(phasors(3e-9), 1e6) == pytest.approx(3e-9, rel=1e-6)
    # a top plate pulled along with the bottom plates takes charge away, so the delay grows
    assert parameters.settling_tau(phasors(3e-9, top=0.01j), 1e6) > 3e-9


def test_read_phasors_and_capacitances():
    text = "run level 0.6 1E+06\nphasor outp 1 0\nphasor iout 1e-06 1.76e-05\nrun parasitic 0.6 1E+06\nphasor iout 1e-06 1e-06\n"
    runs = parameters.read_phasors(text)
    assert parameters.capacitance(runs["level", 0.6, 1e6]["iout"], 1e6) == pytest.approx(1.76e-5 / (2 * math.pi * 1e6))
    with pytest.raises(BenchError):
        parameters.read_phasors(text + "phasor iout 1e-06\n")

    lines = "".join(f"capacitance {bit} 1e-06 {(bit + 2) * 1e-6} 0 {(bit + 1) * 1e-6}\n" for bit in [-1, *range(12)])
    found = parameters.read_capacitances(lines)
    assert found[11][0] - found[-1][0] == pytest.approx(12e-6 / (2 * math.pi * 1e6))
    with pytest.raises(BenchError):
        parameters.read_capacitances(lines.replace("capacitance 5 ", "capacitance five "))


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def regenerating(vin, threshold, tau=0.2e-9, edge=0.6e-9, gain=30.0, integration=0.8e-9):
    """Decision whose |CP - CN| = gain |vin - threshold| exp((t - edge - integration) / tau)."""
    reach = lambda level: edge + integration + tau * math.log(level / (gain * abs(vin - threshold)))
    return mismatch.Decision(vin, vin > threshold, True, reach(mismatch.LEVELS[0]), reach(mismatch.LEVELS[1]))


@pytest.mark.parametrize("inputs", [(0.0, 6e-3), (6e-3, 0.0)])
def test_regeneration_scales_the_farthest_decision_to_1_mv(inputs):
    threshold = 1.5e-3
    decisions = [regenerating(vin, threshold) for vin in inputs]
    tau, delay = parameters.regeneration(decisions, threshold, [0.6e-9, 0.6e-9])
    assert tau == pytest.approx(0.2e-9, rel=1e-6)
    assert delay == pytest.approx(0.8e-9 + 0.2e-9 * math.log(0.3 / 30e-3), rel=1e-6)


def test_clock_edges_of_appended_runs(tmp_path):
    path = tmp_path / "mismatch_offset.dat"
    time = np.linspace(0, 5e-9, 51)
    text = ""
    for edge in (0.7e-9, 0.9e-9):
        clock = np.clip((time - edge) / 0.2e-9 + 0.5, 0, 1) * 1.2
        text += " time v(topp) v(comp_clk)\n" + "".join(f" {t:.6e} 0.6 {c:.6e}\n" for t, c in zip(time, clock))
    path.write_text(text)
    assert parameters.clock_edges(path, 1.2) == pytest.approx([0.7e-9, 0.9e-9], abs=1e-12)
    path.write_text(text.replace("v(comp_clk)", "v(comp_n)"))
    with pytest.raises(BenchError):
        parameters.clock_edges(path, 1.2)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_bench_deck_takes_the_corner_netlist_and_flat_probes(tmp_path):
    template = tmp_path / "noise.sp"
    template.write_text("title\n.include ../circuits/cdac.spice\n.include ../circuits/core.spice\n"
                        "VHMN xcore.xcmp.midn 0 1\n.control\nnoise v(a) VIN dec 1 1 10\n.endc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core A B\nX1 xcmp_midn A B 0 sg13_lv_nmos w=1u l=1u\n.ends\n")
    text = parameters.bench_deck(template, tmp_path, "out.sp", "head.spice", netlist).read_text()
    assert ".include head.spice\n.include " + str(netlist) in text
    assert "../circuits" not in text
    assert "VHMN xcore.xcmp_midn 0 1" in text
    assert ".control\nset num_threads=1\n" in text

    netlist.write_text(".subckt core A B\nXCMP A B midn strongarm\n.ends\n")
    text = parameters.bench_deck(template, tmp_path, "out.sp", "head.spice", netlist).read_text()
    assert "VHMN xcore.xcmp.midn 0 1" in text
