#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_run.py  Runs the Verilator model of the macro and reads its records
# ------------------------------------------------------------------------------

import dataclasses
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from scripts import calcodes

ROOT   = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "Vharness"

# Bits of D: 11 MSB, 8 the redundant 32, 0 the dummy
NOMINAL_WEIGHTS = {11: 512, 10: 256, 9: 128, 8: 32, 7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}

# Conversions of the sequence, and clock cycles with room for the records
CALIBRATION_CONVERSIONS = 32 + 1 + 4096 + 9 * (1 << 16) + 3 * (1 << 18) + (1 << 22)
CYCLES_PER_CONVERSION   = 16
ENGINE_STATES = {"offset": 1, "settle": 2, "search": 3, "histogram": 4}


class ModelError(Exception):
    pass


def ideal_parameters():
    """Block parameters of an ideal converter with a typical calibration path."""
    values = {"temperature_k": 298.15}
    for bit, weight in NOMINAL_WEIGHTS.items():
        values[f"weight_p{bit}"] = float(weight)
        values[f"weight_n{bit}"] = float(weight)
    values.update(dac_p_farad=2.27e-12, dac_n_farad=2.27e-12, top_gain=0.9)
    values.update(comparator_offset_v=0.0, comparator_noise_v=0.0, comparator_tau_s=60e-12,
                  comparator_delay_s=1.0e-9, sampler_tau_s=3e-9)
    for index, level in enumerate((0.2, 0.4, 0.6, 0.8, 1.0)):
        values[f"cal_level{index}"] = level
        values[f"cal_tau{index}"] = 8e-9
    for bit in range(12):
        values[f"att_farad{bit}"] = calcodes.selected_farad(1 << bit)
        values[f"att_coupling_farad{bit}"] = calcodes.selected_farad(1 << bit)
    values.update(att_load_farad=calcodes.CP_FARAD + calcodes.dummy_farad(), att_dummy_farad=calcodes.dummy_farad(),
                  out_bias_ohm=calcodes.BIAS_OHM)
    values.update(gng_sigma_v=0.65, gng_zero1_hz=1.4e3, gng_zero2_hz=1.4e3, gng_pole1_hz=250e3,
                  gng_pole2_hz=780e3, gng_pole3_hz=780e3)
    return values


def plusargs(values):
    bad = [name for name, value in values.items() if not math.isfinite(float(value))]
    if bad:
        raise ModelError(f"parameters not finite: {', '.join(bad)}")
    return [f"+{name}={float(value):.9g}" for name, value in values.items()]


def read_figures(text):
    """Every 'name = number' line of the model's output."""
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"model printed {name} = {value!r}, not a number")
    return figures


def run(folder, values, seed=1, before=0, after=0, sine=0, cycles=0, checks=0, restart=False, raw=False,
        binary=BINARY, prefix="model", calibrate=True, check_range=(-520.0, 520.0)):
    """Runs one sequence in folder and returns the printed figures."""
    binary = Path(binary).resolve()
    if not binary.exists():
        raise ModelError(f"{binary} is not built (make model)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    conversions = CALIBRATION_CONVERSIONS * (2 if restart else 1 if calibrate else 0) \
        + before + after + sine + checks + 64
    command = [str(binary), *plusargs(values), f"+seed={seed}", f"+record={prefix}",
               f"+before={before}", f"+after={after}", f"+sine={sine}", f"+cycles={cycles}",
               f"+checks={checks}", f"+restart={int(restart)}", f"+calibrate={int(calibrate)}",
               f"+check_from={check_range[0]}", f"+check_to={check_range[1]}",
               f"+max_cycles={conversions * CYCLES_PER_CONVERSION + 4096}"]
    if raw:
        command.append(f"+raw={prefix}_raw.bin")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{prefix}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"model exited with {done.returncode}: {(done.stderr or done.stdout).strip()[-300:]}")
    figures = read_figures(done.stdout)
    wanted = ("run1_cal_fail", "valid_in_calibration", "calibration_conversions") if calibrate else ("clock_cycles",)
    for name in wanted + ("samplings", "reset_faults"):
        if name not in figures:
            raise ModelError(f"model printed no {name}")
    return figures


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Ramp:
    start: float
    step: float
    counts: np.ndarray


def read_ramp(path):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ModelError(f"no ramp record: {error}")
    try:
        start = float(lines[0].split()[1])
        step = float(lines[1].split()[1])
        samples = int(lines[2].split()[1])
        counts = np.array([int(line) for line in lines[3:] if line.strip()])
    except (IndexError, ValueError):
        raise ModelError(f"{path}: not a ramp record")
    if len(counts) != 1024 or counts.sum() != samples or step <= 0:
        raise ModelError(f"{path}: {len(counts)} codes holding {counts.sum()} of {samples} samples")
    return Ramp(start, step, counts)


def read_sine(path):
    try:
        lines = Path(path).read_text().split("\n")
        samples = int(lines[0].split()[1])
        cycles = int(lines[1].split()[1])
        codes = np.array([int(line) for line in lines[2:] if line.strip()])
    except (OSError, IndexError, ValueError) as error:
        raise ModelError(f"{path}: not a sine record ({error})")
    if len(codes) != samples:
        raise ModelError(f"{path}: {len(codes)} codes of {samples}")
    return codes, cycles


def read_checks(path):
    try:
        data = np.loadtxt(path, dtype=np.int64, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: not a check record ({error})")
    if data.shape[1] != 3 or len(data) == 0:
        raise ModelError(f"{path}: not three columns")
    return data[:, 0], data[:, 1], data[:, 2]


def read_raw(path):
    """Engine state, ZERO and raw code of every calibration conversion."""
    try:
        data = np.fromfile(path, dtype=np.uint8)
    except OSError as error:
        raise ModelError(f"no raw record: {error}")
    if len(data) == 0 or len(data) % 2:
        raise ModelError(f"{path}: {len(data)} bytes")
    high, low = data[0::2].astype(np.int64), data[1::2].astype(np.int64)
    return high >> 5, (high >> 4) & 1, (high & 15) << 8 | low
