#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calpath_transfer.py  Sampled codes of calpath against the charge model
# ------------------------------------------------------------------------------
"""Holds the codes of benches/calpath.sp to the charge model of the sampled
transfer (scripts/calcodes.py), driven by the generator output that the same
run recorded. The fitted gain, less 1, is the error of the transfer that
scripts/sampled_sigma.py integrates over the generator's .noise.

A sample that the model puts beyond full scale is left out, and counted: the
bench reads its code from the top plates, which leave the rails there, and
the converter would clip it.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from scripts.calcodes import LSB, predicted_samples
from scripts.waveforms import WaveformError, read_waveforms

COLUMNS = ["time", "v(gngp)", "v(gngn)", "v(sample)", "v(cal_sel)", "v(vddd)"]
ATT = 0x400                 # ATT10 alone, as the bench sets it
TEST_DELAY = 115e-9         # the code of conversion k is read at k us + 115 ns
FULL_SCALE_LSB = 512
CODE_LINE = re.compile(r"^conversion\s+(\d+)\s+code\s+(\S+)", re.MULTILINE)


def read_codes(log_text):
    codes = {}
    for conversion, value in CODE_LINE.findall(log_text):
        try:
            codes[int(conversion)] = float(value)
        except ValueError:
            raise WaveformError(f"conversion {conversion}: code {value!r} is not a number")
    if len(codes) < 5:
        raise WaveformError(f"{len(codes)} codes in the log")
    return codes


def compare(waves, codes):
    time = waves["time"]
    vgng = waves["v(gngp)"] - waves["v(gngn)"]
    samples = predicted_samples(time, vgng, waves["v(sample)"], waves["v(cal_sel)"], [(time[0], ATT)])
    sample_times = np.array([when for when, _ in samples])
    measured, predicted, excluded = [], [], 0
    for conversion, code in sorted(codes.items()):
        before = np.nonzero(sample_times < conversion * 1e-6 + TEST_DELAY)[0]
        if not len(before):
            raise WaveformError(f"conversion {conversion}: no sampling before its code")
        value = samples[before[-1]][1] / LSB
        if abs(value) > FULL_SCALE_LSB:
            excluded += 1
            continue
        measured.append(code)
        predicted.append(value)
    if len(measured) < 5:
        raise WaveformError(f"{len(measured)} samples inside full scale, 5 needed")
    x = np.array(measured) - np.mean(measured)
    p = np.array(predicted) - np.mean(predicted)
    gain = float(np.sum(x * p) / np.sum(p * p))
    residual = float(np.sqrt(np.mean((x - gain * p) ** 2)))
    return 100 * (gain - 1), residual, float(np.std(p)), excluded


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("waveforms", nargs="?", default=directory / "calpath.dat")
    parser.add_argument("log", nargs="?", default=directory / "run.log")
    args = parser.parse_args(argv)
    try:
        error, residual, sigma, excluded = compare(read_waveforms(args.waveforms, COLUMNS), read_codes(Path(args.log).read_text()))
    except (OSError, WaveformError) as problem:
        print(f"calpath_transfer: {problem}", file=sys.stderr)
        return 1
    print(f"predicted_sigma_lsb = {sigma:.2f}")
    print(f"transfer_residual_lsb = {residual:.2f}")
    print(f"transfer_gain_error_pct = {error:.2f}")
    print(f"transfer_excluded = {excluded}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
