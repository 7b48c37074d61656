#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linearity.py  Static linearity from code density and transition levels
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np

CODES = 1024


class LinearityError(Exception):
    pass


@dataclasses.dataclass
class Static:
    dnl: np.ndarray          # codes 1 to 1022, LSB
    inl: np.ndarray          # transitions 1 to 1023, endpoint line, LSB
    worst_dnl: float
    worst_dnl_code: int
    worst_inl: float
    worst_inl_code: int
    offset: float            # mean error of the transition levels, LSB
    missing: list


def transitions(counts, start, step):
    """T(k), k = 1..1023: the input at which code k begins, from a uniform ramp."""
    counts = np.asarray(counts)
    if counts.shape != (CODES,) or np.any(counts < 0) or counts.sum() == 0:
        raise LinearityError(f"need {CODES} counts, none negative")
    if not step > 0:
        raise LinearityError("the ramp step must be positive")
    return start + step * np.cumsum(counts)[:-1]


def static(counts, start, step):
    """DNL by code density and endpoint INL of a ramp from start, step LSB a sample.

    Codes 0 and 1023 hold the over-range and are not judged, and a code that
    the ramp never reached counts as missing. The DNL is
    taken against the mean density of the judged codes, the INL against the
    line through the first and last transitions, and the offset is the mean
    error of all transitions with the gain left in.
    """
    counts = np.asarray(counts)
    levels = transitions(counts, start, step)
    inner = counts[1:-1].astype(float)
    dnl = inner / inner.mean() - 1.0
    width = (levels[-1] - levels[0]) / (CODES - 2)
    inl = (levels - levels[0]) / width - np.arange(CODES - 1)
    ideal = np.arange(1, CODES) - CODES / 2
    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return Static(dnl, inl, float(abs(dnl[worst_dnl])), worst_dnl + 1, float(abs(inl[worst_inl])), worst_inl + 1,
                  float(np.mean(levels - ideal)), [int(code) for code in np.flatnonzero(inner == 0) + 1])


def level_of(inputs, decided, threshold=0.5):
    """Input at which a noisy decision turns, from a rising ramp of inputs.

    The count of samples below the turn, as in code density, gives the level,
    so that decisions that toggle near it are weighed rather than ignored.
    """
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if inputs.ndim != 1 or inputs.shape != decided.shape or len(inputs) < 3:
        raise LinearityError("inputs and decisions must be two equal rows")
    steps = np.diff(inputs)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise LinearityError("inputs are not a uniform rising ramp")
    if decided[0] or not decided[-1]:
        raise LinearityError("the ramp does not cross the level")
    return inputs[0] - steps.mean() / 2 + steps.mean() * np.count_nonzero(~decided)
