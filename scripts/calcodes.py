#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calcodes.py  Calibration-mode codes against the attenuator gain
# ------------------------------------------------------------------------------
"""Reads the waveforms that benches/calcodes.sp writes and prints its figures.

Two things are held. OUT must follow the generator by the gain of the
selected attenuator capacitance S, a = S / (S + Cp + C0), with C0 the dummy
that matches the DAC and Cp the rest of OUT. Between samplings, with the
dummy on OUT,

  OUT(t1) = OUT(t0) exp(-(t1 - t0) / tau) + a * integral exp(-(t1 - u) / tau) dv(u)

where v is the generator output and tau = 1 Mohm (S + Cp + C0). Each
setting's steps of OUT are fitted to this by one gain, which must be 1. And
every code of calibration mode, less the offset of the VIN conversion at
mid-scale, must equal OUT when SAMPLE falls, in LSB.

predicted_samples follows the charge on OUT through a whole run instead,
for the check of the sampled transfer against calpath and for the sampled
sigma:

  between swaps    d += a dv, and d decays on tau
  DAC in           d  = d (S + Cp) / (S + Cp + C0)
  dummy back       d  = d (S + Cp) / (S + Cp + C0)
  ATT changed      d  = d (Cp + C0) / (S_new + Cp + C0)  (new capacitor from VCM)

The top-plate reset of cycle 15 leaves the DAC holding the mid pattern
alone, so it joins OUT carrying no part of its previous sample.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from scripts.waveforms import WaveformError, crossings, read_waveforms

LSB = 1.6 / 1024
RAW_MID = 1056
BITS = [f"v(r{bit})" for bit in range(11, -1, -1)]
COLUMNS = ["time", "v(vddd)", "v(strobe)", *BITS, "v(xanalog.gngp)", "v(xanalog.gngn)",
           "v(xanalog.sample)", "v(xanalog.cal_sel)", "v(xanalog.calp)", "v(xanalog.caln)"]

ATTENUATOR_NETLIST = Path(__file__).resolve().parent.parent / "circuits" / "attenuator.spice"
CP_FARAD = 50e-15         # wiring, gate and hold junctions on OUT
BIAS_OHM = 1.0e6

# Cal-mode settings of the run, in conversion order after the VIN conversion
SETTINGS = [0x800, 0x400, 0x200]
CONVERSIONS_PER_SETTING = 3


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

    for when, kind in events:
        advance(when)
        share = c0 / (s + CP_FARAD + c0)
        if kind == "swap_out":
            samples.append((when, deviation))
            deviation *= 1 - share
        elif kind == "swap_in":
            deviation *= 1 - share
        else:
            s = selected_farad(kind[1], area_scale)
            deviation *= (CP_FARAD + c0) / (s + CP_FARAD + c0)
    return samples


def settled_step(time, vgng, out, start, end, selected):
    """Step of OUT over [start, end] less its decay, and the step that the attenuator gain predicts."""
    total = selected + CP_FARAD + dummy_farad()
    tau = BIAS_OHM * total
    inside = (time > start) & (time < end)
    when = np.concatenate(([start], time[inside], [end]))
    level = np.interp(when, time, vgng)
    weight = np.exp(-(end - 0.5 * (when[1:] + when[:-1])) / tau)
    predicted = selected / total * float(np.sum(weight * np.diff(level)))
    measured = float(np.interp(end, time, out) - np.interp(start, time, out) * np.exp(-(end - start) / tau))
    return measured, predicted


def analyse(waves):
    """Offset, gain error of OUT in percent for each setting, and the largest code error in LSB."""
    raws = raw_codes(waves)
    needed = 1 + len(SETTINGS) * CONVERSIONS_PER_SETTING
    if len(raws) < needed:
        raise WaveformError(f"{len(raws)} conversions, {needed} needed")
    codes = [raw / 2 - RAW_MID / 2 for raw in raws[:needed]]
    offset = codes[0]

    time = waves["time"]
    level = 0.5 * float(np.median(waves["v(vddd)"]))
    vgng = waves["v(xanalog.gngp)"] - waves["v(xanalog.gngn)"]
    out = waves["v(xanalog.calp)"] - waves["v(xanalog.caln)"]
    sample = waves["v(xanalog.sample)"]
    cal = lambda when: float(np.interp(when, time, waves["v(xanalog.cal_sel)"])) > level
    falls = [when for when in crossings(time, sample, level, rising=False) if cal(when)]
    rises = crossings(time, sample, level, rising=True)
    if len(falls) < needed - 1:
        raise WaveformError(f"{len(falls)} calibration samplings, {needed - 1} needed")

    # the dummy is back on OUT a few ns after SAMPLE falls and leaves when it
    # rises
    errors = []
    for index, setting in enumerate(SETTINGS):
        steps = []
        # from each sampling of the setting to the next, short of the change of ATT
        for conversion in range(index * CONVERSIONS_PER_SETTING + 1, (index + 1) * CONVERSIONS_PER_SETTING):
            start = falls[conversion - 1] + 30e-9
            later = rises[rises > start]
            if not len(later):
                raise WaveformError(f"conversion {conversion}: no sampling after it")
            steps.append(settled_step(time, vgng, out, start, later[0] - 5e-9, selected_farad(setting)))
        measured, predicted = np.array(steps).T
        if np.sum(predicted ** 2) == 0:
            raise WaveformError(f"setting {setting:03x}: the generator did not move")
        errors.append(100 * (float(np.sum(measured * predicted) / np.sum(predicted ** 2)) - 1))

    sampled = [float(np.interp(when, time, out)) / LSB for when in falls[:needed - 1]]
    code_errors = [code - offset - value for code, value in zip(codes[1:], sampled)]
    return codes, sampled, offset, errors, code_errors


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("waveforms", nargs="?", default="calcodes.dat")
    arguments = parser.parse_args()
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        codes, sampled, offset, errors, code_errors = analyse(read_waveforms(Path(directory) / arguments.waveforms, COLUMNS))
    except (OSError, WaveformError) as error:
        print(f"calcodes: {error}", file=sys.stderr)
        return 1
    for index, (code, value) in enumerate(zip(codes[1:], sampled), start=1):
        print(f"conversion {index}: code {code:+.1f} LSB, OUT at sampling {value + offset:+.1f} LSB")
    for setting, error in zip(SETTINGS, errors):
        print(f"att_{setting:03x}_gain_error_pct = {error:.3f}")
    print(f"offset_lsb = {offset:.2f}")
    print(f"cal_gain_error_pct = {max(abs(error) for error in errors):.3f}")
    print(f"cal_code_error_lsb = {max(abs(error) for error in code_errors):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
