#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# top_codes.py  Code error of the whole-circuit run
# ------------------------------------------------------------------------------
"""Reads the waveforms that benches/top.sp writes and prints its figures.

Each VALID pulse carries the code of one conversion of VIN. Its input is the
differential pin voltage at the last falling edge of SAMPLE before the pulse,
and the ideal code is floor(VIN / LSB) + 512, clipped to 0..1023.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from scripts.waveforms import WaveformError, crossings, read_waveforms

LSB = 1.6 / 1024
CODE_BITS = [f"v(code{bit})" for bit in range(9, -1, -1)]
COLUMNS = ["time", "v(vddd)", "v(vinp)", "v(vinn)", "v(cal_start)", "v(xdut.xanalog.sample)",
           "v(xdut.xanalog.zero)", "v(xdut.xanalog.drv_en)", "v(valid)", *CODE_BITS]


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def ideal_code(vin):
    return min(1023, max(0, math.floor(vin / LSB) + 512))


def conversions(waves):
    """(input in V, code, ideal code) for every VALID pulse."""
    time = waves["time"]
    level = 0.5 * float(np.median(waves["v(vddd)"]))
    sample_ends = crossings(time, waves["v(xdut.xanalog.sample)"], level, rising=False)
    found = []
    for start in crossings(time, waves["v(valid)"], level, rising=True):
        before = sample_ends[sample_ends < start]
        if not len(before):
            raise WaveformError(f"VALID at {start * 1e9:.1f} ns follows no sampling")
        # CODE is registered on the same edge as VALID, so read it mid-pulse
        middle = start + 20e-9
        bits = [value_at(time, waves[name], middle) > level for name in CODE_BITS]
        code = int("".join("1" if bit else "0" for bit in bits), 2)
        vin = value_at(time, waves["v(vinp)"], before[-1]) - value_at(time, waves["v(vinn)"], before[-1])
        found.append((vin, code, ideal_code(vin)))
    return found


def calibration_counts(waves):
    """VALID pulses after CAL_START, and samplings with ZERO held high."""
    time = waves["time"]
    level = 0.5 * float(np.median(waves["v(vddd)"]))
    starts = crossings(time, waves["v(cal_start)"], level, rising=True)
    valid = crossings(time, waves["v(valid)"], level, rising=True)
    late = int(np.sum(valid > starts[0])) if len(starts) else 0
    zero = sum(value_at(time, waves["v(xdut.xanalog.zero)"], when) > level
               for when in crossings(time, waves["v(xdut.xanalog.sample)"], level, rising=False))
    return late, int(zero)


def release_gaps(waves):
    """Shortest time from SAMPLE falling to DRV_EN rising, and from DRV_EN falling to SAMPLE rising, in ns.

    Only conversions that sample an input count: in zero mode the drivers hold
    the array throughout and DRV_EN does not toggle.
    """
    time = waves["time"]
    level = 0.5 * float(np.median(waves["v(vddd)"]))
    drive_rises = crossings(time, waves["v(xdut.xanalog.drv_en)"], level, rising=True)
    drive_falls = crossings(time, waves["v(xdut.xanalog.drv_en)"], level, rising=False)
    sample_rises = crossings(time, waves["v(xdut.xanalog.sample)"], level, rising=True)
    sample_falls = crossings(time, waves["v(xdut.xanalog.sample)"], level, rising=False)
    to_drive = [drive_rises[drive_rises > when][0] - when for when in sample_falls
                if value_at(time, waves["v(xdut.xanalog.drv_en)"], when) < level and np.any(drive_rises > when)]
    to_sample = [sample_rises[sample_rises > when][0] - when for when in drive_falls if np.any(sample_rises > when)]
    if not to_drive or not to_sample:
        raise WaveformError("no sampling with the drivers released")
    return min(to_drive) * 1e9, min(to_sample) * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("waveforms", nargs="?", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "top.dat")
    parser.add_argument("--expect", type=int, default=6, help="conversions of VIN that the run must hold")
    args = parser.parse_args(argv)
    try:
        waves = read_waveforms(args.waveforms, COLUMNS)
        found = conversions(waves)
        if len(found) != args.expect:
            raise WaveformError(f"{len(found)} conversions of VIN, not {args.expect}")
        late, zero = calibration_counts(waves)
        sample_release, drive_release = release_gaps(waves)
    except (OSError, WaveformError) as error:
        print(f"top_codes: {error}", file=sys.stderr)
        return 1
    for vin, code, ideal in found:
        print(f"vin {vin * 1e3:9.3f} mV  code {code:4d}  ideal {ideal:4d}")
    print(f"code_error_lsb = {max(abs(code - ideal) for _, code, ideal in found)}")
    print(f"valid_in_calibration = {late}")
    print(f"zero_conversions = {zero}")
    print(f"sample_release_ns = {sample_release:.2f}")
    print(f"drive_release_ns = {drive_release:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
