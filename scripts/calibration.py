#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibration.py  Golden model of the start-up calibration
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import math
import sys

import numpy as np

# ------------------------------------------------------------------------------
# Converter constants
# ------------------------------------------------------------------------------

# Decision order: 512 256 128, redundant 32, 64 32 16 8 4 2 1, P-side dummy
WEIGHTS     = np.array([512, 256, 128, 32, 64, 32, 16, 8, 4, 2, 1, 1], dtype=float)
RAW_WEIGHTS = np.array([1024, 512, 256, 64, 128, 64, 32, 16, 8, 4, 2, 1], dtype=np.int64)
DECISIONS   = len(WEIGHTS)
LSB_V       = 0.825 / 528
CODES       = 1024

# Sum of 32 raw codes that the offset step takes as zero, as in the logic
OFFSET_CONVERSIONS = 32
OFFSET_ZERO_SUM    = 32 * 1055 + 16

# ------------------------------------------------------------------------------
# Calibration constants
# ------------------------------------------------------------------------------

MEAN          = 528.0
SIGMA         = 256.0
BIN_WIDTH     = 8
BOUNDARIES    = np.arange(1, 8)
CENTRES       = 128.0 * BOUNDARIES
HISTOGRAM     = 1 << 22
SEARCH_STEPS  = [1 << 16] * 9 + [1 << 18] * 3
ATT_BITS      = 12
ATT_FULL      = (1 << ATT_BITS) - 1
LIMIT_LSB     = 16.0

# Outer intervals of the offset-corrected raw code, 1.71 to 1.96 sigma from the mean
LOWER = (27.0, 91.0)
UPPER = (965.0, 1029.0)

# Attenuator, ratio 1.7 from 2.30 pF, into the 2.6 pF of the DAC
ATT_CAPACITORS = 2.30e-12 / 1.7 ** np.arange(ATT_BITS - 1, -1, -1)
ATT_LOAD       = 2.6e-12


def normal_cdf(z):
    return 0.5 * (1.0 + math.erf(z / math.sqrt(2.0)))


def band(low, high, mean=MEAN, sigma=SIGMA):
    return normal_cdf((high - mean) / sigma) - normal_cdf((low - mean) / sigma)


# Ideal bin probabilities and sigma target, the two ROMs of the engine. The
# logic holds P^-1 with 12 fractional bits, and so does this model, so that
# both round D(i) on exactly the same number.
PROBABILITY = np.array([band(centre - BIN_WIDTH / 2, centre + BIN_WIDTH / 2) for centre in CENTRES])
INVERSE_Q12 = np.round(4096.0 / PROBABILITY).astype(np.int64)
HIT_SHARE   = band(*LOWER) + band(*UPPER)


class CalibrationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Converter:
    """A SAR converter seen from its input, in LSB."""

    weights: np.ndarray = dataclasses.field(default_factory=lambda: WEIGHTS.copy())
    offset: float = 0.0
    noise: float = 0.0

    def __post_init__(self):
        self.weights = np.asarray(self.weights, dtype=float)
        if self.weights.shape != (DECISIONS,) or not np.all(np.isfinite(self.weights)) or np.any(self.weights <= 0):
            raise CalibrationError(f"a converter needs {DECISIONS} positive weights")
        if not math.isfinite(self.offset) or not math.isfinite(self.noise) or self.noise < 0:
            raise CalibrationError("offset and noise must be finite, noise not negative")

    @property
    def mid(self):
        return self.weights[:-1].sum() / 2

    def convert(self, x, rng=None):
        """Raw code in half LSBs and the first three decisions, for inputs x in LSB.

        A decision is 1 when the input plus the comparator offset lies above
        the trial level. The dummy switches on the P side alone, so it moves
        the level by half its weight.
        """
        x = np.asarray(x, dtype=float)
        if self.noise > 0 and rng is None:
            raise CalibrationError("a noisy converter needs a generator")
        steps = self.weights.copy()
        steps[-1] /= 2

        # Input above the lowest trial level, less each step that was kept
        residue = (x + self.offset + self.mid).astype(np.float32)
        raw2 = np.zeros(x.shape, dtype=np.int32)
        top3 = np.zeros(x.shape, dtype=np.int32)
        for k in range(DECISIONS):
            step = np.float32(steps[k])
            decision = residue > step

            # Noise is drawn only within 7 sigma of the trial level, where it
            # can change a decision, because the draws cost most of the time
            if self.noise > 0:
                near = np.flatnonzero(np.abs(residue - step) < 7 * self.noise)
                noise = rng.standard_normal(len(near), dtype=np.float32) * np.float32(self.noise)
                decision[near] = residue[near] + noise > step

            residue -= step * decision
            raw2 += np.int32(RAW_WEIGHTS[k]) * decision
            if k < 3:
                top3 += np.int32(4 >> k) * decision
        return raw2, top3

    def quiet(self):
        return dataclasses.replace(self, noise=0.0)


def output_code(raw2, top3, table):
    """CODE = clip(floor((raw2 + T2[top3]) / 2) - 16, 0, 1023)."""
    corrected = raw2 + np.asarray(table, dtype=np.int64)[top3]
    return np.clip(np.floor_divide(corrected, 2) - 16, 0, CODES - 1)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Stimulus:
    """Gaussian noise ahead of the attenuator, sigma in LSB at unit gain."""

    sigma: float = 560.0
    capacitors: np.ndarray = dataclasses.field(default_factory=lambda: ATT_CAPACITORS.copy())
    load: float = ATT_LOAD

    def gain(self, att):
        selected = sum(self.capacitors[bit] for bit in range(ATT_BITS) if att >> bit & 1)
        return selected / (selected + self.load)

    def draw(self, att, count, rng):
        return self.gain(att) * self.sigma * rng.standard_normal(count)


# ------------------------------------------------------------------------------
# Calibration steps
# ------------------------------------------------------------------------------

CHUNK = 1 << 20


def conversions(converter, stimulus, att, count, rng):
    """Raw codes of count stimulus samples, in chunks to bound memory."""
    for start in range(0, count, CHUNK):
        size = min(CHUNK, count - start)
        yield converter.convert(stimulus.draw(att, size, rng), rng)[0]


def measure_offset(converter, rng):
    """O in LSB with 5 fractional bits of a half LSB, and the sum error of the logic."""
    raw2, _ = converter.convert(np.zeros(OFFSET_CONVERSIONS), rng)
    error = int(raw2.sum()) - OFFSET_ZERO_SUM
    return error / 64.0, error


def offset_correction(error):
    """-O rounded to half an LSB, in half LSBs, as the logic rounds it."""
    return -((error + 16) >> 5)


def count_hits(raw2, offset):
    centred = raw2 / 2.0 - offset
    inside = ((centred >= LOWER[0]) & (centred < LOWER[1])) | ((centred >= UPPER[0]) & (centred < UPPER[1]))
    return int(np.count_nonzero(inside))


def search_sigma(converter, stimulus, offset, rng):
    """ATT by successive approximation, MSB first, against the hit target."""
    att = 0
    for step, samples in enumerate(SEARCH_STEPS):
        bit = ATT_BITS - 1 - step
        trial = att | 1 << bit
        hits = sum(count_hits(raw2, offset) for raw2 in conversions(converter, stimulus, trial, samples, rng))

        # More hits in the tails than the target means sigma is too large
        att = trial if hits <= samples * HIT_SHARE else att
    return att


def bin_counts(raw2):
    """H(i): raw codes in the bins of 8 codes centred on raw code 128 i."""
    raw2 = np.asarray(raw2)
    return np.array([np.count_nonzero((raw2 >= 2 * centre - BIN_WIDTH) & (raw2 < 2 * centre + BIN_WIDTH))
                     for centre in CENTRES], dtype=np.int64)


def histogram(converter, stimulus, att, rng, samples=HISTOGRAM):
    counts = np.zeros(len(CENTRES), dtype=np.int64)
    for raw2 in conversions(converter, stimulus, att, samples, rng):
        counts += bin_counts(raw2)
    return counts


def deviations(counts, samples, offset):
    """D(i) = [H(i) P^-1(i) - NS] Bw / NS - O Bw (128 i - 528) / 256^2, in LSB."""
    counts = np.asarray(counts, dtype=float)
    if counts.shape != PROBABILITY.shape or samples <= 0:
        raise CalibrationError(f"need {len(PROBABILITY)} counts and a positive sample count")
    histogram_term = (counts * INVERSE_Q12 / 4096.0 - samples) * BIN_WIDTH / samples
    offset_term = offset * BIN_WIDTH * (CENTRES - MEAN) / SIGMA ** 2
    return histogram_term - offset_term


def build_table(deviation, correction):
    """T2 in half LSBs: steps D(k) rounded to half an LSB, zero at segment 4, then -O."""
    steps = np.floor(2.0 * np.asarray(deviation) + 0.5).astype(np.int64)
    table = np.zeros(8, dtype=np.int64)
    for k in range(5, 8):
        table[k] = table[k - 1] + steps[k - 1]
    for k in range(3, -1, -1):
        table[k] = table[k + 1] - steps[k]
    return table + correction


def accepted(att, deviation):
    """False for a search stuck at an end of ATT or a step beyond 16 LSB."""
    return att not in (0, ATT_FULL) and not np.any(np.abs(np.asarray(deviation)) > LIMIT_LSB)


@dataclasses.dataclass
class Result:
    offset: float
    att: int
    sigma: float
    counts: np.ndarray
    deviation: np.ndarray
    table: np.ndarray
    failed: bool


def calibrate(converter, stimulus, rng, samples=HISTOGRAM):
    offset, error = measure_offset(converter, rng)
    correction = offset_correction(error)
    att = search_sigma(converter, stimulus, offset, rng)
    counts = histogram(converter, stimulus, att, rng, samples)
    deviation = deviations(counts, samples, offset)

    failed = not accepted(att, deviation)
    table = np.full(8, correction, dtype=np.int64) if failed else build_table(deviation, correction)
    sigma = stimulus.gain(att) * stimulus.sigma
    return Result(offset, att, sigma, counts, deviation, table, failed)


# ------------------------------------------------------------------------------
# Replay of a recorded calibration
# ------------------------------------------------------------------------------

# Engine states of the logic as recorded with each calibration conversion
STATE_OFFSET, STATE_SEARCH, STATE_HISTOGRAM = 1, 3, 4


def replay(states, zero, raw2):
    """The calibration of the logic redone on its own raw codes.

    states, zero and raw2 hold the engine state, the ZERO mode and the raw
    code of every conversion of one calibration, in order.
    """
    states, zero, raw2 = (np.asarray(column, dtype=np.int64) for column in (states, zero, raw2))
    if not states.shape == zero.shape == raw2.shape or states.ndim != 1:
        raise CalibrationError("states, ZERO and raw codes must be three equal rows")
    offset_codes = raw2[(states == STATE_OFFSET) & (zero == 1)]
    search_codes = raw2[(states == STATE_SEARCH) & (zero == 0)]
    histogram_codes = raw2[(states == STATE_HISTOGRAM) & (zero == 0)]
    if len(offset_codes) != OFFSET_CONVERSIONS or len(search_codes) != sum(SEARCH_STEPS) \
            or len(histogram_codes) != HISTOGRAM:
        raise CalibrationError(f"a calibration of {len(offset_codes)} offset, {len(search_codes)} search and "
                               f"{len(histogram_codes)} histogram conversions")

    error = int(offset_codes.sum()) - OFFSET_ZERO_SUM
    offset, correction = error / 64.0, offset_correction(error)
    att, start = 0, 0
    for step, samples in enumerate(SEARCH_STEPS):
        trial = att | 1 << (ATT_BITS - 1 - step)
        hits = count_hits(search_codes[start:start + samples], offset)
        att = trial if hits <= samples * HIT_SHARE else att
        start += samples
    counts = bin_counts(histogram_codes)
    deviation = deviations(counts, HISTOGRAM, offset)
    failed = not accepted(att, deviation)
    table = np.full(8, correction, dtype=np.int64) if failed else build_table(deviation, correction)
    return Result(offset, att, math.nan, counts, deviation, table, failed)


def bin_widths(converter, step=1 / 256):
    """Input width in LSB of each histogram bin of a quiet converter, less Bw.

    A uniform density puts Bw/NS of the samples in every bin of an ideal
    converter, so this is the D(i) that the histogram should find.
    """
    inputs = np.arange(-600.0, 600.0, step)
    raw2, _ = converter.quiet().convert(inputs)
    return bin_counts(raw2) * step - BIN_WIDTH


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Linearity:
    codes: np.ndarray
    dnl: np.ndarray
    worst: float
    worst_code: int
    missing: list


def ramp(step=1 / 128, margin=24):
    """Inputs in LSB from below code 0 to above code 1023."""
    return np.arange(-CODES / 2 - margin, CODES / 2 + margin, step)


def linearity(inputs, codes, first=1, last=CODES - 2):
    """DNL by code density of a uniform ramp, with codes first..last judged."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or codes.shape != inputs.shape or len(inputs) < 2:
        raise CalibrationError("inputs and codes must be two equal rows of at least two values")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(codes)):
        raise CalibrationError("a value is not finite")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() >= CODES:
        raise CalibrationError(f"codes must be integers from 0 to {CODES - 1}")
    steps = np.diff(inputs)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise CalibrationError("inputs are not a uniform rising ramp")
    codes = codes.astype(np.int64)
    if codes.min() >= first or codes.max() <= last:
        raise CalibrationError(f"the ramp does not pass beyond codes {first} and {last}")

    density = np.bincount(codes, minlength=CODES)[first:last + 1].astype(float)
    dnl = density / density.mean() - 1.0
    index = int(np.argmax(np.abs(dnl)))
    judged = np.arange(first, last + 1)
    return Linearity(judged, dnl, float(abs(dnl[index])), int(judged[index]), [int(code) for code in judged[density == 0]])


def calibrated_linearity(converter, table, step=1 / 128):
    inputs = ramp(step)
    raw2, top3 = converter.quiet().convert(inputs)
    return linearity(inputs, output_code(raw2, top3, table))


# ------------------------------------------------------------------------------
# Spread over seeds
# ------------------------------------------------------------------------------

def spread(seeds, noise, offset):
    rows = []
    for seed in range(1, seeds + 1):
        rng = np.random.default_rng(seed)
        result = calibrate(Converter(offset=offset, noise=noise), Stimulus(), rng)
        rows.append((result.deviation, result.sigma / SIGMA - 1.0, result.failed))
    deviation = np.array([row[0] for row in rows])
    sigma_error = np.array([row[1] for row in rows])
    return deviation, sigma_error, sum(row[2] for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="golden calibration of dufcal")
    commands = parser.add_subparsers(dest="command", required=True)
    spread_parser = commands.add_parser("spread", help="spread of D(i) on an ideal converter over seeds")
    spread_parser.add_argument("--seeds", type=int, default=100)
    spread_parser.add_argument("--noise-mv", type=float, default=0.6, help="comparator noise, rms")
    spread_parser.add_argument("--offset-lsb", type=float, default=0.0)
    args = parser.parse_args(argv)

    if args.seeds < 2:
        print("calibration: need at least two seeds", file=sys.stderr)
        return 1
    deviation, sigma_error, failures = spread(args.seeds, args.noise_mv * 1e-3 / LSB_V, args.offset_lsb)
    print(f"seeds {args.seeds}, comparator noise {args.noise_mv} mV rms, offset {args.offset_lsb} LSB, "
          f"{failures} rejected tables")
    print(f"{'boundary':>8} {'code':>5} {'mean':>8} {'sigma':>8} {'3 sigma':>8} {'worst':>8}  (D in LSB)")
    for index, centre in enumerate(CENTRES):
        column = deviation[:, index]
        print(f"{index + 1:8d} {int(centre):5d} {column.mean():8.3f} {column.std(ddof=1):8.3f} "
              f"{3 * column.std(ddof=1):8.3f} {np.abs(column).max():8.3f}")
    print(f"sigma error: mean {100 * sigma_error.mean():.3f} %, sigma {100 * sigma_error.std(ddof=1):.3f} %, "
          f"worst {100 * np.abs(sigma_error).max():.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
