#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sampled_sigma.py  Sampled noise sigma over the attenuator codes
# ------------------------------------------------------------------------------
"""Sampled noise sigma of the calibration path and the reach of the search.

OUT follows the generator through a = Sc / (S + Cl), with Sc the coupling
of the selected capacitors, S the load that they and their gates add to OUT
and Cl the rest of OUT with the DAC on it, and decays on its bias R. Twice a
conversion a load of C0 replaces the one on OUT: the reset dummy at the end
of sampling and the DAC at its start, which the top-plate reset of cycle 15
leaves holding the mid pattern alone. Each scales OUT by b = (S + Cl - C0) /
(S + Cl). For v = exp(j w t) the sample in periodic steady state is

  H(w) = [b K(T - W) exp(j w (T - W) - W / tau) + K(W) exp(j w T)]
         / (exp(j w T) - b^2 exp(-T / tau))
  K(D) = a j w (1 - exp(-D (1 / tau + j w))) / (1 / tau + j w)

with T the conversion period, W the time the DAC is on OUT and tau =
R (S + Cl), and the sampled variance is the integral of S(f) |H|^2.
"""

import math

import numpy as np

from scripts.calcodes import BIAS_OHM, CP_FARAD, LSB, dummy_farad, selected_farad
from scripts.waveforms import WaveformError, read_table

PERIOD = 1e-6
WINDOW = 124e-9          # SAMPLE high for 125 ns, the gates open about 1 ns after it rises
TARGET_LSB = 256
KNOWN_WITHIN = 0.03


class SpectrumError(WaveformError):
    pass


def read_spectrum(path):
    """Frequencies and output noise density of a .noise run, written by wrdata."""
    try:
        header, data = read_table(path, min_rows=10)
    except WaveformError as error:
        raise SpectrumError(str(error))
    if len(header) != 2 or "onoise_spectrum" not in header[1]:
        raise SpectrumError(f"{path}: not a noise spectrum: {' '.join(header)[:60]!r}")
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise SpectrumError(f"{path}: frequencies not positive and rising")
    return data[:, 0], data[:, 1]


class Attenuator:
    """Coupling and OUT load of each ATT bit, MSB first, the rest of OUT with
    the DAC on it, the dummy that replaces the DAC, and the bias of OUT."""

    def __init__(self, coupling, selected, load, dummy, bias):
        if len(coupling) != 12 or len(selected) != 12:
            raise ValueError("twelve ATT bits expected")
        if not (load > dummy > 0 and bias > 0 and min(coupling) > 0 and min(selected) > 0):
            raise ValueError(f"implausible attenuator: load {load:.4g} F, dummy {dummy:.4g} F, bias {bias:.4g} ohm")
        self.coupling = [float(value) for value in coupling]
        self.selected = [float(value) for value in selected]
        self.load = float(load)
        self.dummy = float(dummy)
        self.bias = float(bias)

    @classmethod
    def drawn(cls, area_scale=1.0):
        """Drawn MIM values of the netlist, Cp of wiring and gates, and the 1 Mohm bias."""
        capacitors = [selected_farad(1 << bit, area_scale) for bit in range(11, -1, -1)]
        dummy = dummy_farad(area_scale)
        return cls(capacitors, capacitors, CP_FARAD + dummy, dummy, BIAS_OHM)

    @classmethod
    def measured(cls, values):
        """From the entries of model_parameters at the corner."""
        bits = range(11, -1, -1)
        return cls([values[f"att_coupling_farad{bit}"] for bit in bits],
                   [values[f"att_farad{bit}"] for bit in bits],
                   values["att_load_farad"], values["att_dummy_farad"], values["out_bias_ohm"])

    def at(self, att):
        """Coupling of the code and the whole OUT capacitance with it selected."""
        chosen = [index for index, bit in enumerate(range(11, -1, -1)) if att >> bit & 1]
        return (sum(self.coupling[index] for index in chosen),
                sum(self.selected[index] for index in chosen) + self.load)


def transfer(frequency, att, attenuator=None):
    """H of the sampled differential value for a generator output exp(j w t)."""
    attenuator = attenuator or Attenuator.drawn()
    coupling, total = attenuator.at(att)
    a = coupling / total
    b = (total - attenuator.dummy) / total
    tau = attenuator.bias * total
    w = 2 * math.pi * np.asarray(frequency)
    pole = 1 / tau + 1j * w

    def coupled(duration):
        return a * 1j * w * (1 - np.exp(-duration * pole)) / pole

    numerator = (b * coupled(PERIOD - WINDOW) * np.exp(1j * w * (PERIOD - WINDOW) - WINDOW / tau)
                 + coupled(WINDOW) * np.exp(1j * w * PERIOD))
    return numerator / (np.exp(1j * w * PERIOD) - b * b * math.exp(-PERIOD / tau))


def sampled_sigma_lsb(frequency, density, att, attenuator=None):
    gain2 = np.abs(transfer(frequency, att, attenuator)) ** 2
    integrand = density ** 2 * gain2
    variance = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(frequency)))
    return math.sqrt(variance) / LSB


def search(sigma_of, target=TARGET_LSB):
    """Successive approximation over ATT, MSB first, keeping a bit while sigma stays at most the target."""
    code = 0
    for bit in range(11, -1, -1):
        trial = code | 1 << bit
        if sigma_of(trial) <= target:
            code = trial
    return code


def reach(frequency, density, attenuator=None):
    """Sigma with every bit set, the code found, and the codes to spare at both ends of the range.

    The spare codes are taken with the derived sigma off by 3% either way, so
    that the search ends inside its range although the sigma is known only
    that well.
    """
    sigma_of = lambda att: sampled_sigma_lsb(frequency, density, att, attenuator)
    code = search(sigma_of)
    low = search(lambda att: (1 - KNOWN_WITHIN) * sigma_of(att))
    high = search(lambda att: (1 + KNOWN_WITHIN) * sigma_of(att))
    return sigma_of(0xFFF), code, min(0xFFF - low, high)
