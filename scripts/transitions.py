# ------------------------------------------------------------------------------
# transitions.py  Top-bit transition levels on transistors
# ------------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np

from scripts import calibration, mismatch

ROOT       = Path(__file__).resolve().parents[1]
DECK       = ROOT / "benches" / "agreement.sp"

BOUNDARIES = [int(boundary) for boundary in calibration.BOUNDARIES]

# Comparator clock edge at its bench source, s, as set in the deck
CLOCK_EDGE = 218.75e-9

# Transient step of the deck, which also bounds the largest time step
TRAN_STEP  = "2n"

# Second input of a boundary, V of VINP - VINN, toward the threshold
STEP_V     = mismatch.STEP_V


# ------------------------------------------------------------------------------
# Ideal levels
# ------------------------------------------------------------------------------

def top_bits(boundary):
    """First three decisions of the upper segment, MSB first."""
    if boundary not in BOUNDARIES:
        raise mismatch.BenchError(f"no top-bit boundary {boundary}")
    return [boundary >> 2 & 1, boundary >> 1 & 1, boundary & 1]


def nominal_levels(weights=calibration.WEIGHTS):
    """VINP - VINN, V, at which each boundary's deciding trial changes, for the given weights.

    The upper segment of a boundary holds its trial bit set and every lower bit
    clear, so the trial pattern is the segment's own top three bits.
    """
    weights = np.asarray(weights, dtype=float)
    mid = weights[:-1].sum() / 2
    return np.array([(np.dot(top_bits(boundary), weights[:3]) - mid) * calibration.LSB_V
                     for boundary in BOUNDARIES])


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def aligned(run):
    """The run on the time axis of the offset deck, whose clock rises at mismatch.EDGE.

    The latch is read where the logic captures it, at the end of the run,
    because near a threshold at slow_cold the comparator resolves after the
    time at which the offset deck reads it.
    """
    shifted = dict(run)
    shifted["time"] = run["time"] - CLOCK_EDGE + mismatch.EDGE
    for name in ("v(comp_p)", "v(comp_n)"):
        shifted[name] = np.full_like(run[name], run[name][-1])
    return shifted


def read_decisions(path, inputs, vdd):
    """Decisions of the runs in one data file, each carrying its bench input as vin."""
    runs = mismatch.read_runs(path)
    if len(runs) != len(inputs):
        raise mismatch.BenchError(f"{path}: {len(runs)} runs for {len(inputs)} inputs")
    return [dataclasses.replace(mismatch.decision(aligned(run), vdd), vin=float(value))
            for run, value in zip(runs, inputs)]


def next_input(made, step=STEP_V):
    """Input of the second run, one step toward the threshold that the first decision shows."""
    return made.vin - step if made.above else made.vin + step


def level(decisions):
    """Input at which the deciding trial changes, by the regeneration-time secant."""
    return mismatch.threshold(decisions)


def from_ideal(levels):
    """Distance of each level from the ideal converter's, LSB.

    A boundary beyond the 16 LSB that the redundant capacitor covers points to
    a broken run rather than to the array, so it fails.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (len(BOUNDARIES),) or not np.all(np.isfinite(levels)):
        raise mismatch.BenchError(f"{levels.size} levels, not {len(BOUNDARIES)} finite ones")
    errors = (levels - nominal_levels()) / calibration.LSB_V
    for boundary, error in zip(BOUNDARIES, errors):
        if abs(error) > calibration.LIMIT_LSB:
            raise mismatch.BenchError(f"boundary {boundary} lies {error:.1f} LSB from its ideal level")
    return errors


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def decide(folder, name, fields, inputs, temperature, vdd, boundaries=BOUNDARIES):
    """One decision for each input, at the boundary beside it, from one ngspice run of the deck."""
    data = Path(folder) / f"{name}.dat"
    data.unlink(missing_ok=True)
    fields = dict(fields, DATA=data.name, BOUNDARIES=" ".join(map(str, boundaries)),
                  INPUTS=" ".join(f"{value:.9e}" for value in inputs))
    mismatch.run_ngspice(mismatch.write_deck(DECK, folder, f"{name}.sp", fields), temperature)
    return read_decisions(data, inputs, vdd)


def transistor_levels(folder, header, netlist, temperature, vdd):
    """The seven top-bit transition levels, V of VINP - VINN, in boundary order."""
    fields = {"HEADER": header, "NETLIST": netlist, "STEP": TRAN_STEP}
    first = decide(folder, "agreement_first", fields, nominal_levels(), temperature, vdd)
    second = decide(folder, "agreement_second", fields, [next_input(made) for made in first], temperature, vdd)
    levels = np.array([level([one, two]) for one, two in zip(first, second)])
    from_ideal(levels)
    return levels
