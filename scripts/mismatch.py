#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch.py  Weights, offset and golden calibration of one sample
# ------------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from scripts import calibration

ROOT         = Path(__file__).resolve().parents[1]
WEIGHT_DECK  = ROOT / "benches" / "mismatch_weights.sp"
OFFSET_DECK  = ROOT / "benches" / "mismatch_offset.sp"

# Bits in decision order: 512 256 128, redundant 32, 64 down to 1, dummy
BITS         = [11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0]
UNITS        = 1056
STEP_V       = 6e-3

# Offset deck timing, s
EDGE         = 0.5e-9
INPUT_AT     = 0.45e-9
DECIDED_AT   = 4.9e-9

# Regeneration levels of |CP - CN|, V, between which the growth is timed
LEVELS       = (0.1, 0.3)

# The bench runs no noise analysis, so the golden model takes the
# comparator noise at its specification limit
NOISE_V      = 0.6e-3


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set (the bench runs through signoff)")
    return value


def write_deck(template, folder, name, fields):
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if left := re.findall(r"@[A-Z]+@", text):
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    path = Path(folder) / name
    path.write_text(text)
    return path


def run_ngspice(deck, temperature):
    """Runs ngspice in batch mode and keeps its log beside the deck."""
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    check_log(text, deck.name, temperature)
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {done.returncode}, see {log}")
    return text


def check_log(text, name, temperature):
    errors = re.findall(r"(?im)^.*(?:\berror\b|simulation\(s\) aborted|timestep too small|failed!|no such vector).*$", text)
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")
    ran = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not ran:
        raise BenchError(f"{name}: ngspice ran no analysis")
    if any(abs(value - temperature) > 0.01 for value in ran):
        raise BenchError(f"{name}: ran at {sorted(ran)} C, not at the corner's {temperature} C")


# ------------------------------------------------------------------------------
# Weights
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Array:
    """Weights in units of 1/1056 of each side, in decision order, and the gain."""

    positive: np.ndarray
    negative: np.ndarray
    total_p: float
    total_n: float
    gain: float


def read_array(text, frequency=1e6):
    currents = {}
    tops = {}
    for side, bit, value in re.findall(r"(?m)^capacitor_current ([pn]) (\d+) (\S+)\s*$", text):
        currents[side, int(bit)] = float(value)
    for side, value in re.findall(r"(?m)^top_current ([pn]) (\S+)\s*$", text):
        tops[side] = float(value)
    missing = [f"{side}{bit}" for side in "pn" for bit in BITS if (side, bit) not in currents] + \
              [f"top {side}" for side in "pn" if side not in tops]
    if missing:
        raise BenchError(f"weight deck printed no current for {', '.join(missing)}")
    values = [*currents.values(), *tops.values()]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError("weight deck printed a current that is not a positive number")

    sides = {side: np.array([currents[side, bit] for bit in BITS]) for side in "pn"}
    omega = 2 * math.pi * frequency
    gain = (sides["p"].sum() + sides["n"].sum()) / (tops["p"] + tops["n"])
    return Array(UNITS * sides["p"] / sides["p"].sum(), UNITS * sides["n"] / sides["n"].sum(),
                 sides["p"].sum() / omega, sides["n"].sum() / omega, gain)


def converter_weights(array):
    """Differential weights in LSB: the mean of both sides, and the P-side dummy alone."""
    weights = (array.positive + array.negative) / 2
    weights[-1] = array.positive[-1]
    return weights


def dummy_offset(array):
    """Input offset in LSB that the two dummies add to the model, whose zero is half the binary total.

    The N side holds its dummy at VREFN, so the true zero is half the N-side
    binary total, which lies a quarter of the dummy difference higher.
    """
    return (array.positive[-1] - array.negative[-1]) / 4


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Decision:
    vin: float
    above: bool
    resolved: bool
    first: float
    second: float


def read_runs(path):
    """Runs that wrdata appended to one file, each a dict of columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no decision data: {error}")
    runs = []
    names = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "time":
            names = words
            runs.append([])
            continue
        if names is None:
            raise BenchError(f"{path}:{number}: data before a header")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers")
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: {len(values)} values under {len(names)} names, or one not finite")
        runs[-1].append(values)
    wanted = ["time", "v(topp)", "v(topn)", "v(xcore.cp)", "v(xcore.cn)", "v(comp_p)", "v(comp_n)"]
    if names is None or any(name not in names for name in wanted):
        raise BenchError(f"{path}: columns {wanted} not all present")
    columns = []
    for rows in runs:
        if len(rows) < 10:
            raise BenchError(f"{path}: a run of {len(rows)} rows")
        data = np.array(rows)
        columns.append({name: data[:, names.index(name)] for name in wanted})
    return columns


def crossing(time, wave, level):
    above = np.flatnonzero(wave >= level)
    if not len(above) or above[0] == 0:
        return None
    k = above[0]
    return time[k - 1] + (level - wave[k - 1]) / (wave[k] - wave[k - 1]) * (time[k] - time[k - 1])


def decision(run, vdd):
    """Input, side and regeneration times of one run.

    The side is that of CP - CN once it has passed the second level. The SR
    latch must agree where it has settled, but near the threshold it holds
    both outputs low for longer than the run.
    """
    time = run["time"]
    if time[-1] < DECIDED_AT or time[0] > INPUT_AT:
        raise BenchError(f"a decision run spans {time[0]:.3g} to {time[-1]:.3g} s")
    vin = float(np.interp(INPUT_AT, time, run["v(topn)"] - run["v(topp)"]))
    after = time > EDGE
    difference = (run["v(xcore.cp)"] - run["v(xcore.cn)"])[after]
    first, second = (crossing(time[after], np.abs(difference), level) for level in LEVELS)
    resolved = first is not None and second is not None
    above = bool(np.interp(second, time[after], difference) > 0) if resolved else False

    high = float(np.interp(DECIDED_AT, time, run["v(comp_p)"]))
    low = float(np.interp(DECIDED_AT, time, run["v(comp_n)"]))
    if resolved and abs(high - low) > 0.8 * vdd and (high > low) != above:
        raise BenchError(f"the SR latch decided against the comparator at {vin * 1e3:.3f} mV")
    return Decision(vin, above, resolved, first or math.nan, second or math.nan)


def threshold(decisions):
    """Input at which the comparator decides neither way, by a secant through two decisions.

    While the latch regenerates, |CP - CN| grows as exp(t / tau) from a start
    that is proportional to the input less the threshold. The time to the
    first level, scaled by tau timed between the two levels, gives that start.
    """
    if len(decisions) != 2:
        raise BenchError(f"{len(decisions)} decision runs, not 2")
    for made in decisions:
        if not made.resolved:
            # Still undecided at the end, so the input lies on the threshold
            return made.vin
    first, second = decisions
    if abs(second.vin - first.vin) < 0.5 * STEP_V:
        raise BenchError(f"the two inputs {first.vin:.4g} V and {second.vin:.4g} V lie closer than the step")
    if first.above == (second.vin > first.vin):
        raise BenchError("the second input went away from the threshold that the first decision showed")
    tau = np.mean([(made.second - made.first) / math.log(LEVELS[1] / LEVELS[0]) for made in decisions])
    if not tau > 0:
        raise BenchError("no regeneration time constant")
    start = [(1 if made.above else -1) * math.exp(-made.first / tau) for made in decisions]
    return first.vin - start[0] * (second.vin - first.vin) / (start[1] - start[0])


# ------------------------------------------------------------------------------
# Golden calibration of the sample
# ------------------------------------------------------------------------------

def sample_converter(array, offset_v, noise_v=NOISE_V):
    """The converter of the sample, with the offset and noise at the top plates referred to its input."""
    lsb = array.gain * calibration.LSB_V
    return calibration.Converter(converter_weights(array), -offset_v / lsb + dummy_offset(array), noise_v / lsb)


def golden(array, offset_v, seed):
    device = sample_converter(array, offset_v)
    result = calibration.calibrate(device, calibration.Stimulus(), np.random.default_rng(seed))
    before = calibration.calibrated_linearity(device, np.full(8, calibration.offset_correction(round(result.offset * 64))))
    after = calibration.calibrated_linearity(device, result.table)
    return device, result, before, after


# ------------------------------------------------------------------------------
# Model of the sample
# ------------------------------------------------------------------------------

# The sample's ramp after calibration: 2^18 conversions put about 245 on every
# code, enough to show a missing one
MODEL_RAMP = 1 << 18


def array_of(values):
    """The Array of a sample from the model's DAC parameters."""
    positive = np.array([values[f"weight_p{bit}"] for bit in BITS])
    negative = np.array([values[f"weight_n{bit}"] for bit in BITS])
    return Array(positive, negative, values["dac_p_farad"], values["dac_n_farad"], values["top_gain"])


def model_values(values):
    """Parameters of the model for one sample.

    The DAC and the comparator offset and regeneration are the sample's own.
    The calibration path keeps the typical values of the model, because the
    search sets the sampled sigma to 256 LSB whatever the path's gain, and
    the comparator noise is held at its specification limit, as in the
    golden calibration.
    """
    from scripts import model_run
    model = model_run.ideal_parameters()
    model.update(values)
    model["comparator_noise_v"] = NOISE_V
    return model


def model_sample(folder, values, seed):
    from scripts import linearity, model_run
    figures = model_run.run(folder, model_values(values), seed=seed, after=MODEL_RAMP)
    ramp = model_run.read_ramp(Path(folder) / "model_after.hist")
    return figures, linearity.static(ramp.counts, ramp.start, ramp.step)


def main():
    from scripts import linearity, model_parameters, model_run
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        values = model_parameters.measure(folder, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"),
                                          float(setting("SIGNOFF_TEMP")), float(setting("SIGNOFF_VDD")),
                                          float(setting("SIGNOFF_VDDD")), float(setting("SIGNOFF_VDDH")),
                                          blocks=("dac", "comparator"))
        array = array_of(values)
        offset_v = values["comparator_offset_v"]
        device, result, before, after = golden(array, offset_v, seed)
        figures, model = model_sample(folder, values, seed + 1)
    except (OSError, ValueError, KeyError, BenchError, calibration.CalibrationError, model_run.ModelError,
            linearity.LinearityError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    # Weights
    for side, row in (("p", array.positive), ("n", array.negative)):
        for bit, weight in zip(BITS, row):
            print(f"weight_{side}{bit}_units = {weight:.4f}")
    print(f"msb_units = {(array.positive[0] + array.negative[0]) / 2:.4f}")
    print(f"dac_p_pf = {array.total_p * 1e12:.5f}")
    print(f"dac_n_pf = {array.total_n * 1e12:.5f}")
    print(f"top_gain = {array.gain:.5f}")

    # Comparator
    print(f"offset_mv = {offset_v * 1e3:.4f}")
    print(f"offset_lsb = {device.offset:.4f}")
    print(f"regeneration_ps = {values['comparator_tau_s'] * 1e12:.2f}")

    # Model with the RTL
    print(f"model_att = {figures['run1_att']:.0f}")
    print(f"model_cal_fail = {figures['run1_cal_fail']:.0f}")
    print(f"model_sigma_lsb = {figures['sampled_sigma_lsb']:.2f}")
    print(f"model_dnl_lsb = {model.worst_dnl:.4f}")
    print(f"model_inl_lsb = {model.worst_inl:.4f}")
    print(f"model_offset_lsb = {model.offset:.4f}")
    print(f"missing_codes = {len(model.missing)}")

    # Golden calibration
    print(f"golden_offset_lsb = {result.offset:.4f}")
    print(f"golden_att = {result.att}")
    print(f"golden_sigma_lsb = {result.sigma:.2f}")
    for boundary, value in zip(calibration.BOUNDARIES, result.deviation):
        print(f"golden_d{boundary}_lsb = {value:.4f}")
    print(f"golden_cal_fail = {int(result.failed)}")
    print(f"golden_dnl_before_lsb = {before.worst:.4f}")
    print(f"golden_dnl_lsb = {after.worst:.4f}")
    print(f"golden_missing_codes = {len(after.missing)}")
    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"sample_cpu_s = {usage:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
