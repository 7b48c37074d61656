#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agreement.py  Top-bit transition levels, transistors against the model
# ------------------------------------------------------------------------------
"""The seven levels at which the first three decisions change, found on
the sampler, the cdac and the extracted core with the logic's control
sequence (scripts/transitions.py), and by the model fed from the same
corner: its DAC and comparator parameters come from the decks of this run,
and a fine ramp through the model without calibration gives each level.
"""

import resource
import sys
from pathlib import Path

import numpy as np

from scripts import calibration, linearity, mismatch, model_parameters, model_run, transitions
from scripts.mismatch import BenchError

# Ramp through the model, 1/64 LSB a conversion over the whole range
RAMP_FROM    = -520.0
RAMP_TO      = 520.0
RAMP_SAMPLES = 66560
WINDOW_LSB   = 4.0


def model_levels(folder, values):
    """Input in LSB at which top3 reaches each boundary, with the comparator quiet."""
    quiet = model_run.ideal_parameters()
    quiet.update(values)
    quiet["comparator_noise_v"] = 0.0
    model_run.run(folder, quiet, calibrate=False, checks=RAMP_SAMPLES, check_range=(RAMP_FROM, RAMP_TO),
                  prefix="levels")
    _, top3, _ = model_run.read_checks(Path(folder) / "levels_check.txt")
    inputs = RAMP_FROM + (RAMP_TO - RAMP_FROM) * (np.arange(len(top3)) + 0.5) / len(top3)
    levels = []
    for boundary, nominal in zip(calibration.BOUNDARIES, transitions.nominal_levels()):
        near = np.abs(inputs - nominal / calibration.LSB_V) < WINDOW_LSB
        levels.append(linearity.level_of(inputs[near], top3[near] >= boundary))
    return np.array(levels)


def main():
    try:
        folder = Path(mismatch.setting("SIGNOFF_DIR"))
        header = mismatch.setting("SIGNOFF_HEADER")
        netlist = mismatch.setting("SIGNOFF_NETLIST")
        temperature = float(mismatch.setting("SIGNOFF_TEMP"))
        vdd = float(mismatch.setting("SIGNOFF_VDD"))
        values = model_parameters.measure(folder, header, netlist, temperature, vdd,
                                          float(mismatch.setting("SIGNOFF_VDDD")),
                                          float(mismatch.setting("SIGNOFF_VDDH")), blocks=("dac", "comparator"))
        model = model_levels(folder, values)
        measured = transitions.transistor_levels(folder, header, netlist, temperature, vdd) / calibration.LSB_V
    except (OSError, ValueError, KeyError, BenchError, model_run.ModelError, linearity.LinearityError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    error = model - measured
    for boundary, found, predicted in zip(calibration.BOUNDARIES, measured, model):
        print(f"level{boundary}_transistors_lsb = {found:.4f}")
        print(f"level{boundary}_model_lsb = {predicted:.4f}")
    worst = int(np.argmax(np.abs(error)))
    print(f"transition_error_lsb = {abs(error[worst]):.4f}")
    print(f"worst_boundary = {worst + 1}")
    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"agreement_cpu_s = {usage:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
