#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# caltransfer.py  Density error of the calibration sampling path
# ------------------------------------------------------------------------------
"""Reads the DC transfer that benches/caltransfer.sp prints (OUT level and
sampled code of each conversion) and prints the density error at the seven
top-bit boundaries.

A transfer code = f(out) maps a Gaussian of OUT to a density of codes that
is off by f'/g - 1 where g is the straight-line gain, which the sigma search
takes up. f' at a boundary is the slope of the step between the two levels
that straddle it.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

LSB = 1.6 / 1024
BOUNDARIES_LSB = [128 * i - 528 for i in range(1, 8)]
FIT_SPAN_V = 0.7
LINE = re.compile(r"^level\s+(\d+)\s+out\s+(\S+)\s+code\s+(\S+)", re.MULTILINE)


class TransferError(Exception):
    pass


def read_levels(text):
    levels = {}
    for index, out, code in LINE.findall(text):
        try:
            levels[int(index)] = (float(out), float(code))
        except ValueError:
            raise TransferError(f"level {index}: {out!r} or {code!r} is not a number")
    if len(levels) < 8:
        raise TransferError(f"{len(levels)} levels in the log")
    out, code = np.array([levels[index] for index in sorted(levels)]).T
    if not np.all(np.isfinite(out)) or not np.all(np.isfinite(code)) or np.any(np.diff(out) <= 0):
        raise TransferError("OUT levels are not finite and rising")
    return out, code


def density_errors(out, code):
    """Straight-line gain in LSB per LSB of OUT, and the density error in percent at each boundary."""
    inside = np.abs(out) <= FIT_SPAN_V
    gain = np.polyfit(out[inside] / LSB, code[inside], 1)[0]
    errors = []
    for boundary in BOUNDARIES_LSB:
        position = boundary / gain * LSB
        step = np.searchsorted(out, position) - 1
        if step < 0 or step + 1 >= len(out):
            raise TransferError(f"boundary {boundary} LSB lies outside the levels")
        slope = (code[step + 1] - code[step]) / ((out[step + 1] - out[step]) / LSB)
        errors.append(100 * (slope / gain - 1))
    return gain, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("log", nargs="?", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    args = parser.parse_args(argv)
    try:
        out, code = read_levels(Path(args.log).read_text())
        gain, errors = density_errors(out, code)
    except (OSError, TransferError) as error:
        print(f"caltransfer: {error}", file=sys.stderr)
        return 1
    for boundary, error in zip(BOUNDARIES_LSB, errors):
        print(f"boundary {boundary:+4d} LSB: density error {error:+.3f} %")
    print(f"transfer_gain = {gain:.4f}")
    print(f"density_error_pct = {max(abs(error) for error in errors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
