#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sampled_sigma.py  Sampled noise sigma over the attenuator codes
# ------------------------------------------------------------------------------
"""Reads the generator output noise that benches/sampled_sigma.sp writes and
prints the sampled sigma of the calibration path and the reach of the search.

OUT follows the generator through a = S / (S + Cp + C0) and decays on its
1 Mohm bias. Twice a conversion a load of C0 replaces the one on OUT: the
reset dummy at the end of sampling, which scales OUT by b = (S + Cp) / (S +
Cp + C0), and the DAC at its start, which the top-plate reset of cycle 15
leaves holding the mid pattern alone. For v = exp(j w t) the sample in
periodic steady state is

  H(w) = [b K(T - W) exp(j w (T - W) - W / tau) + K(W) exp(j w T)]
         / (exp(j w T) - b^2 exp(-T / tau))
  K(D) = a j w (1 - exp(-D (1 / tau + j w))) / (1 / tau + j w)

with T the conversion period, W the time the DAC is on OUT and tau the bias
time constant, and the sampled variance is the integral of S(f) |H|^2.
"""

import argparse
import math
import os
import sys
from pathlib import Path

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


def transfer(frequency, selected, c0=None):
    """H of the sampled differential value for a generator output exp(j w t)."""
    c0 = dummy_farad() if c0 is None else c0
    total = selected + CP_FARAD + c0
    a = selected / total
    b = (selected + CP_FARAD) / total
    tau = BIAS_OHM * total
    w = 2 * math.pi * np.asarray(frequency)
    pole = 1 / tau + 1j * w

    def coupled(duration):
        return a * 1j * w * (1 - np.exp(-duration * pole)) / pole

    numerator = (b * coupled(PERIOD - WINDOW) * np.exp(1j * w * (PERIOD - WINDOW) - WINDOW / tau)
                 + coupled(WINDOW) * np.exp(1j * w * PERIOD))
    return numerator / (np.exp(1j * w * PERIOD) - b * b * math.exp(-PERIOD / tau))


def sampled_sigma_lsb(frequency, density, att):
    gain2 = np.abs(transfer(frequency, selected_farad(att))) ** 2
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


def reach(frequency, density):
    """Sigma with every bit set, the code found, and the codes to spare at both ends of the range.

    The spare codes are taken with the derived sigma off by 3% either way, so
    that the search ends inside its range although the sigma is known only
    that well.
    """
    sigma_of = lambda att: sampled_sigma_lsb(frequency, density, att)
    code = search(sigma_of)
    low = search(lambda att: (1 - KNOWN_WITHIN) * sigma_of(att))
    high = search(lambda att: (1 + KNOWN_WITHIN) * sigma_of(att))
    return sigma_of(0xFFF), code, min(0xFFF - low, high)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spectrum", nargs="?", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "sampled_sigma.dat")
    args = parser.parse_args(argv)
    try:
        frequency, density = read_spectrum(args.spectrum)
    except (OSError, SpectrumError) as error:
        print(f"sampled_sigma: {error}", file=sys.stderr)
        return 1
    sigma_max, code, spare = reach(frequency, density)
    print(f"sigma_max_lsb = {sigma_max:.1f}")
    print(f"att_code = {code}")
    print(f"att_spare_codes = {spare}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
