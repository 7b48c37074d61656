#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spectrum.py  SNDR of a coherent sine record
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np


class SpectrumError(Exception):
    pass


@dataclasses.dataclass
class Dynamic:
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_dbfs: float
    power_db: np.ndarray     # bins 0 to N/2, dB relative to full scale


def coherent(codes, cycles, full_scale=1024):
    """SNDR of exactly `cycles` periods in the record, rectangular window.

    Every bin but DC and the signal's counts as noise and distortion.
    """
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if codes.ndim != 1 or count < 64 or count % 2:
        raise SpectrumError("need an even record of at least 64 codes")
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("a code is not finite")
    if not 0 < cycles < count // 2 or math.gcd(int(cycles), count) != 1:
        raise SpectrumError(f"{cycles} cycles in {count} samples is not coherent")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if signal <= 0 or rest.sum() <= 0:
        raise SpectrumError("no signal or no noise in the record")
    sndr = 10 * math.log10(signal / rest.sum())
    full = (full_scale / 2) ** 2 * count ** 2 / 2
    return Dynamic(sndr, 10 * math.log10(signal / rest.max()), (sndr - 1.76) / 6.02,
                   10 * math.log10(signal / full), 10 * np.log10(np.maximum(power, 1e-30) / full))
