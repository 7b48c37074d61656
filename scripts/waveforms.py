#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# waveforms.py  Tables that ngspice's wrdata writes, and edges in them
# ------------------------------------------------------------------------------
"""Reads a table written by wrdata with wr_singlescale and wr_vecnames set:
a header of vector names, then one row of numbers per time or frequency
point. Any row that is not all numbers, a short table, a missing column or a
value that is not finite raises WaveformError, so no bench figure is made
from a broken file.
"""

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_table(path, min_rows=2):
    """Header names in lower case and the rows as one array."""
    lines = Path(path).read_text().split("\n")
    header = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line[:60]!r}")
        if len(values) != len(header):
            raise WaveformError(f"{path}:{number}: {len(values)} values under {len(header)} names")
        rows.append(values)
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    return header, data


def read_waveforms(path, columns):
    """The named columns of a table, by name."""
    header = [name.lower() for name in Path(path).read_text().split("\n", 1)[0].split()]
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    header, data = read_table(path)
    return {name: data[:, header.index(name)] for name in columns}


def crossings(time, wave, level, rising):
    """Times where wave crosses level in one direction, interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])
