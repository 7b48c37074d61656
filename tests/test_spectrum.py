# ------------------------------------------------------------------------------
# test_spectrum.py  SNDR of coherent records
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from scripts import spectrum

N = 16384
M = 8191


def sine_codes(amplitude_dbfs=-1.0, noise_lsb=0.0, harmonic=0.0, seed=3):
    rng = np.random.default_rng(seed)
    n = np.arange(N)
    amplitude = 512 * 10 ** (amplitude_dbfs / 20)
    value = 512 + amplitude * np.sin(2 * np.pi * M * n / N) + harmonic * np.sin(2 * np.pi * 3 * M * n / N)
    return np.floor(value + noise_lsb * rng.standard_normal(N))


def test_ideal_quantiser_at_minus_1_dbfs():
    result = spectrum.coherent(sine_codes(), M)
    assert result.sndr_db == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.3)
    assert result.signal_dbfs == pytest.approx(-1.0, abs=0.05)


def test_noise_lowers_sndr_by_its_power():
    result = spectrum.coherent(sine_codes(noise_lsb=1.0), M)
    expected = 10 * math.log10((512 * 10 ** (-1 / 20)) ** 2 / 2 / (1 / 12 + 1.0))
    assert result.sndr_db == pytest.approx(expected, abs=0.3)


def test_harmonic_sets_sfdr():
    result = spectrum.coherent(sine_codes(harmonic=2.0), M)
    assert result.sfdr_db == pytest.approx(20 * math.log10(512 * 10 ** (-1 / 20) / 2.0), abs=0.5)


def test_incoherent_or_garbled_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent(sine_codes(), 8192)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent(np.full(N, 512.0), M)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent(np.array([1.0, np.nan] * 64), 3)
