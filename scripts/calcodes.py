#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calcodes.py  Calibration-mode codes against the attenuator gain
# ------------------------------------------------------------------------------
"""Reads the waveforms that benches/calcodes.sp writes and prints its figures.

The charge on OUT is followed through the run from the generator output
that the run itself recorded:

  between swaps    d += a dv,   a = S / (S + Cp + C0), and d decays on R (S + Cp + C0)
  DAC in           d  = [(S + Cp) d + C0 h x] / (S + Cp + C0)
  dummy back       d  = d (S + Cp) / (S + Cp + C0)
  ATT changed      d  = d (Cp + C0) / (S_new + Cp + C0)  (new capacitor from VCM)

where d is the differential deviation of OUT, S the selected attenuator
capacitance, C0 the DAC or its matched dummy, Cp the rest of OUT and x the
previous sample, which the DAC hands back with the gain h once its top plates
return to VCM. The sample is d when SAMPLE falls, and its code in LSB is
d / 1.5625 mV. Each
setting's measured codes after its first, less the offset of the VIN
conversion at mid-scale, are fitted to the predicted ones by one gain, which
must be 1.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

LSB = 1.6 / 1024
RAW_MID = 1056
BITS = [f"v(r{bit})" for bit in range(11, -1, -1)]
COLUMNS = ["time", "v(vddd)", "v(strobe)", *BITS, "v(xanalog.gngp)", "v(xanalog.gngn)",
           "v(xanalog.sample)", "v(xanalog.cal_sel)"]

ATTENUATOR_NETLIST = Path(__file__).resolve().parent.parent / "circuits" / "attenuator.spice"
CP_FARAD = 50e-15         # wiring, gate and hold junctions on OUT
BIAS_OHM = 1.0e6

# The top-plate gain, 0.968 in calpath, times the share of the 2.27 pF DAC in
# the 2.54 pF that the dummy matches, the rest being bottom-plate parasitics
HANDBACK = 0.968 * 2.27 / 2.54

# Cal-mode settings of the run, in conversion order after the VIN conversion
SETTINGS = [0x800, 0x400, 0x200]
CONVERSIONS_PER_SETTING = 3


class WaveformError(Exception):
    pass


def mim_farad(width_um, length_um, area_scale=1.0):
    """cap_cmim: 1.5 fF/um2 of area, which the capacitor corners scale, and 0.04 fF/um of perimeter."""
    return (1.5e-15 * area_scale * width_um * length_um + 0.04e-15 * 2 * (width_um + length_um))


def attenuator_capacitors(path=ATTENUATOR_NETLIST):
    """(W, L) in um of the P-side capacitor of each ATT bit, and of the dummy load, from the netlist."""
    text = Path(path).read_text()
    found = {int(bit): (float(w), float(l)) for bit, w, l in
             re.findall(r"^XCP(\d+)\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", text, re.MULTILINE)}
    dummy = re.findall(r"^XDP\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", text, re.MULTILINE)
    if sorted(found) != list(range(12)) or len(dummy) != 1:
        raise ValueError(f"{path}: twelve attenuator capacitors and one dummy not found")
    return [found[bit] for bit in range(11, -1, -1)], tuple(float(value) for value in dummy[0])


CAPACITORS, DUMMY = attenuator_capacitors()


def dummy_farad(area_scale=1.0):
    return mim_farad(*DUMMY, area_scale)


def selected_farad(att, area_scale=1.0):
    return sum(mim_farad(*size, area_scale) for bit, size in zip(range(11, -1, -1), CAPACITORS) if att >> bit & 1)


def read_waveforms(path):
    lines = Path(path).read_text().split("\n")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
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
    if len(rows) < 2:
        raise WaveformError(f"{path}: no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name)] for name in COLUMNS}


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def raw_codes(waves):
    """Raw code in half LSBs of every conversion, read mid-way through its strobe."""
    time = waves["time"]
    level = 0.5 * float(np.median(waves["v(vddd)"]))
    codes = []
    for start in crossings(time, waves["v(strobe)"], level, rising=True):
        middle = start + 20e-9
        bits = [float(np.interp(middle, time, waves[name])) > level for name in BITS]
        codes.append(int("".join("1" if bit else "0" for bit in bits), 2))
    return codes


def predicted_samples(time, vgng, sample, cal_sel, changes, area_scale=1.0):
    """Samples of OUT in V at every falling SAMPLE edge in calibration mode.

    changes lists (time, att) in order; the first entry sets ATT from the start.
    """
    level = 0.5 * float(np.max(sample))
    c0 = dummy_farad(area_scale)
    rises = crossings(time, sample, level, rising=True)
    falls = crossings(time, sample, level, rising=False)
    cal = lambda when: float(np.interp(when, time, cal_sel)) > level
    events = sorted([(when, "swap_in") for when in rises if cal(when)]
                    + [(when, "swap_out") for when in falls if cal(when)]
                    + [(when, ("att", att)) for when, att in changes[1:]], key=lambda event: event[0])

    s = selected_farad(changes[0][1], area_scale)
    deviation = 0.0
    previous_time, previous_v = time[0], vgng[0]
    samples = []

    def advance(to_time):
        nonlocal deviation, previous_time, previous_v
        total = s + CP_FARAD + c0
        mask = (time > previous_time) & (time < to_time)
        for when, value in zip(np.append(time[mask], to_time),
                               np.append(vgng[mask], np.interp(to_time, time, vgng))):
            deviation *= math.exp(-(when - previous_time) / (BIAS_OHM * total))
            deviation += s / total * (value - previous_v)
            previous_time, previous_v = when, value

    last = 0.0
    for when, kind in events:
        advance(when)
        share = c0 / (s + CP_FARAD + c0)
        if kind == "swap_out":
            samples.append((when, deviation))
            last = deviation
            deviation *= 1 - share
        elif kind == "swap_in":
            deviation = deviation * (1 - share) + share * HANDBACK * last
        else:
            s = selected_farad(kind[1], area_scale)
            deviation *= (CP_FARAD + c0) / (s + CP_FARAD + c0)
    return samples


def gain_errors(measured, predicted, offset):
    """Least-squares gain of measured against predicted codes for each setting, less 1, in percent."""
    errors = []
    for index in range(len(SETTINGS)):
        first = index * CONVERSIONS_PER_SETTING + 2
        pick = slice(first, first + CONVERSIONS_PER_SETTING - 1)
        x = np.array(measured[pick], dtype=float) - offset
        p = np.array(predicted[pick], dtype=float)
        if len(x) != CONVERSIONS_PER_SETTING - 1 or np.sum(p * p) == 0:
            raise WaveformError(f"setting {SETTINGS[index]:03x}: too few conversions")
        errors.append(100 * (float(np.sum(x * p) / np.sum(p * p)) - 1))
    return errors


def analyse(waves, area_scale=1.0):
    raws = raw_codes(waves)
    needed = 1 + len(SETTINGS) * CONVERSIONS_PER_SETTING
    if len(raws) < needed:
        raise WaveformError(f"{len(raws)} conversions, {needed} needed")
    codes = [raw / 2 - RAW_MID / 2 for raw in raws[:needed]]
    offset = codes[0]

    # ATT is clear through the VIN conversion and follows the schedule from
    # the end of the conversion before each setting
    time = waves["time"]
    level = 0.5 * float(np.median(waves["v(vddd)"]))
    strobe_ends = crossings(time, waves["v(strobe)"], level, rising=False)
    changes = [(time[0], 0)]
    for index in range(len(SETTINGS)):
        changes.append((strobe_ends[index * CONVERSIONS_PER_SETTING], SETTINGS[index]))

    vgng = waves["v(xanalog.gngp)"] - waves["v(xanalog.gngn)"]
    samples = predicted_samples(time, vgng, waves["v(xanalog.sample)"], waves["v(xanalog.cal_sel)"],
                                changes, area_scale)
    if len(samples) < needed - 1:
        raise WaveformError(f"{len(samples)} calibration samplings, {needed - 1} needed")
    predicted = [0.0] + [value / LSB for _, value in samples[:needed - 1]]
    return codes, predicted, offset, gain_errors(codes, predicted, offset)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("waveforms", nargs="?", default="calcodes.dat")
    arguments = parser.parse_args()
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        codes, predicted, offset, errors = analyse(read_waveforms(Path(directory) / arguments.waveforms))
    except (OSError, WaveformError) as error:
        print(f"calcodes: {error}", file=sys.stderr)
        return 1
    for index, (code, expected) in enumerate(zip(codes, predicted)):
        print(f"conversion {index}: code {code:+.1f} LSB, predicted {expected + (offset if index else 0):+.1f} LSB")
    for setting, error in zip(SETTINGS, errors):
        print(f"att_{setting:03x}_gain_error_pct = {error:.3f}")
    print(f"offset_lsb = {offset:.2f}")
    print(f"cal_gain_error_pct = {max(abs(error) for error in errors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
