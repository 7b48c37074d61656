#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  Converter figures of the model at a corner
# ------------------------------------------------------------------------------
"""Simulates the leaf blocks at the corner for the model's parameters, then
runs the model with the unchanged RTL: a ramp before calibration, the
start-up calibration, a ramp after it and a coherent sine at -1 dBFS near
Nyquist. Every figure printed comes from the model.
"""

import os
import resource
import sys
from pathlib import Path

from scripts import linearity, mismatch, model_parameters, model_run, spectrum
from scripts.mismatch import BenchError

# Records: 2^20 ramp samples put about 980 on every code, so the code
# density's own error is near 0.03 LSB rms a code; 2^14 sine samples with 8191
# cycles put the input at 499.94 kHz
RAMP_SAMPLES = 1 << 20
SINE_SAMPLES = 1 << 14
SINE_CYCLES  = 8191
SEED         = 1
ATT_TOP      = 0xFFF


def spare_codes(att):
    """Codes between the end of the search and the nearer end of the ATT range."""
    if not 0 <= att <= ATT_TOP:
        raise BenchError(f"ATT code {att} lies outside 0 to {ATT_TOP}")
    return min(att, ATT_TOP - att)


def figures_of(folder, figures, prefix="model"):
    """Figures of the records that a run of the model left in folder."""
    before = model_run.read_ramp(Path(folder) / f"{prefix}_before.hist")
    after = model_run.read_ramp(Path(folder) / f"{prefix}_after.hist")
    codes, cycles = model_run.read_sine(Path(folder) / f"{prefix}_sine.txt")
    raw = linearity.static(before.counts, before.start, before.step)
    calibrated = linearity.static(after.counts, after.start, after.step)
    dynamic = spectrum.coherent(codes, cycles)
    return {
        "sndr_db": dynamic.sndr_db,
        "sfdr_db": dynamic.sfdr_db,
        "enob_bits": dynamic.enob,
        "dnl_lsb": calibrated.worst_dnl,
        "dnl_code": calibrated.worst_dnl_code,
        "inl_lsb": calibrated.worst_inl,
        "inl_code": calibrated.worst_inl_code,
        "offset_after_lsb": calibrated.offset,
        "missing_codes_after": len(calibrated.missing),
        "dnl_before_lsb": raw.worst_dnl,
        "inl_before_lsb": raw.worst_inl,
        "offset_before_lsb": raw.offset,
        "missing_codes_before": len(raw.missing),
        "cal_fail": figures["run1_cal_fail"],
        "att_code": figures["run1_att"],
        "att_spare_codes": spare_codes(figures["run1_att"]),
        "sampled_sigma_lsb": figures["sampled_sigma_lsb"],
        "sigma_error_pct": 100 * (figures["sampled_sigma_lsb"] / 256 - 1),
        "valid_in_calibration": figures["valid_in_calibration"],
    }


def main():
    try:
        folder = Path(mismatch.setting("SIGNOFF_DIR"))
        extras = {}
        values = model_parameters.measure(
            folder, mismatch.setting("SIGNOFF_HEADER"), mismatch.setting("SIGNOFF_NETLIST"),
            float(mismatch.setting("SIGNOFF_TEMP")), float(mismatch.setting("SIGNOFF_VDD")),
            float(mismatch.setting("SIGNOFF_VDDD")), float(mismatch.setting("SIGNOFF_VDDH")), figures=extras)
        model_parameters.write_parameters(folder / "model.params", values)
        figures = model_run.run(folder, values, seed=SEED, before=RAMP_SAMPLES, after=RAMP_SAMPLES,
                                sine=SINE_SAMPLES, cycles=SINE_CYCLES)
        results = figures_of(folder, figures)
    except (OSError, ValueError, KeyError, BenchError, model_run.ModelError, linearity.LinearityError,
            spectrum.SpectrumError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"param_{name} = {value:.6g}")
    for name, value in extras.items():
        print(f"{name} = {value:.6g}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"bench_cpu_s = {usage:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
