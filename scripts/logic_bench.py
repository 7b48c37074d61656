#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py  Self-checking bench of the logic around the model
# ------------------------------------------------------------------------------

import concurrent.futures
import contextlib
import dataclasses
import io
import os
import sys
from pathlib import Path

import numpy as np

from scripts import calibration, model_run

NOISE_V = 0.4e-3
CHECKS  = 600

# Cases run side by side, each in a folder of its own
WORKERS = 3


@dataclasses.dataclass
class Case:
    name: str
    offset_lsb: float = 0.0
    weights: dict = dataclasses.field(default_factory=dict)
    stuck: bool = False
    restart: bool = False
    seed: int = 1


# Segment shifts of the top three capacitors, in units of 1/1056 of a side
SHIFTED = {11: 515.0, 10: 254.0, 9: 129.5}

CASES = [
    Case("ideal", restart=True, seed=11),
    Case("offset_minus_6", offset_lsb=-6.0, seed=12),
    Case("offset_plus_6", offset_lsb=6.0, seed=13),
    Case("segment_shifts", weights=SHIFTED, offset_lsb=2.5, seed=14),
    Case("stuck_noise", stuck=True, seed=15),
]


def case_parameters(case):
    values = model_run.ideal_parameters()
    values["comparator_noise_v"] = NOISE_V
    values["comparator_offset_v"] = -case.offset_lsb * values["top_gain"] * calibration.LSB_V
    for bit, weight in case.weights.items():
        values[f"weight_p{bit}"] = weight
        values[f"weight_n{bit}"] = weight
    if case.stuck:
        values["gng_sigma_v"] = 0.0
    return values


def golden_converter(values):
    """The converter of the parameters, in LSB and decision order, without noise."""
    order = [11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0]
    total = sum(values[f"weight_p{bit}"] for bit in order)
    weights = np.array([1056.0 * values[f"weight_p{bit}"] / total for bit in order])
    offset = -values["comparator_offset_v"] / (values["top_gain"] * calibration.LSB_V)
    return calibration.Converter(weights, offset)


def split_runs(states, zero, raw2):
    """One slice a calibration: a new one starts where the offset step begins again."""
    starts = [0] + [int(k) for k in np.flatnonzero((states[1:] == calibration.STATE_OFFSET)
                                                  & (states[:-1] != calibration.STATE_OFFSET)) + 1]
    ends = starts[1:] + [len(states)]
    return [(states[a:b], zero[a:b], raw2[a:b]) for a, b in zip(starts, ends)]


def run_case(case, folder):
    """Failed checks of one case, as (case, check, detail)."""
    failures = []

    def check(name, passed, detail):
        print(f"{case.name}.{name}: {'pass' if passed else 'FAIL'} ({detail})")
        if not passed:
            failures.append((case.name, name, detail))

    values = case_parameters(case)
    figures = model_run.run(folder, values, seed=case.seed, checks=CHECKS, restart=case.restart,
                            raw=True, prefix=case.name)
    runs = 2 if case.restart else 1
    recorded = split_runs(*model_run.read_raw(Path(folder) / f"{case.name}_raw.bin"))
    check("calibrations", len(recorded) == runs and all(f"run{k}_cal_fail" in figures for k in range(1, runs + 1)),
          f"{len(recorded)} recorded of {runs}")
    check("no_valid_in_calibration", figures["valid_in_calibration"] == 0,
          f"{figures['valid_in_calibration']:.0f} VALID strobes between CAL_START and CAL_DONE")
    check("top_plate_reset", figures["reset_faults"] == 0 and figures["samplings"] > 1,
          f"{figures['reset_faults']:.0f} samplings or resets out of order in {figures['samplings']:.0f} samplings")

    # The logic's table against the golden calibration on the same raw codes
    results = []
    for run, slice_ in enumerate(recorded[:runs], start=1):
        replayed = calibration.replay(*slice_)
        results.append(replayed)
        table = np.array([figures[f"run{run}_t2_{k}"] for k in range(8)], dtype=np.int64)
        check(f"run{run}_table_equals_golden", np.array_equal(table, replayed.table),
              f"logic {table.tolist()}, golden {replayed.table.tolist()}")
        check(f"run{run}_att_equals_golden", figures[f"run{run}_att"] == replayed.att,
              f"logic {figures[f'run{run}_att']:.0f}, golden {replayed.att}")
        check(f"run{run}_cal_fail_equals_golden", bool(figures[f"run{run}_cal_fail"]) == replayed.failed,
              f"logic {figures[f'run{run}_cal_fail']:.0f}, golden {int(replayed.failed)}")

    final = np.array([figures[f"run{runs}_t2_{k}"] for k in range(8)], dtype=np.int64)
    steps = np.diff(final)
    expected_correction = calibration.offset_correction(int(round(64 * results[-1].offset)))

    if case.stuck:
        check("cal_fail", figures[f"run{runs}_cal_fail"] == 1, "the search must end at an end of ATT")
        check("offset_correction_alone", np.all(final == expected_correction), f"table {final.tolist()}")
    elif case.weights:
        # Steps between neighbouring segments against those of the bins' true widths
        true_steps = np.diff(calibration.build_table(calibration.bin_widths(golden_converter(values)), 0))
        check("shifts_recovered", np.max(np.abs(steps - true_steps)) <= 1,
              f"steps {steps.tolist()}, from the true widths {true_steps.tolist()}")
        check("accepted", figures[f"run{runs}_cal_fail"] == 0, "a plausible table must be accepted")
    else:
        check("accepted", figures[f"run{runs}_cal_fail"] == 0, "a plausible table must be accepted")
        check("zero_table", np.all(steps == 0), f"table {final.tolist()}")
        check("offset_corrected", abs(final[0] + 2 * case.offset_lsb) <= 1,
              f"entry {final[0]} half LSBs against -2 O = {-2 * case.offset_lsb:.1f}")

    # Output codes of a ramp after calibration, from the raw code and the table
    raw2, top3, code = model_run.read_checks(Path(folder) / f"{case.name}_check.txt")
    wanted = calibration.output_code(raw2, top3, final)
    wrong = np.flatnonzero(code != wanted)
    check("output_codes", len(wrong) == 0 and len(code) == CHECKS,
          f"{len(wrong)} of {len(code)} codes differ" + (f", first raw {raw2[wrong[0]]} code {code[wrong[0]]} "
                                                          f"wanted {wanted[wrong[0]]}" if len(wrong) else ""))
    return failures


def run_logged(case, folder):
    """A case's failures and the lines that it printed."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        failures = run_case(case, Path(folder) / case.name)
    return failures, printed.getvalue()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    failures = []
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
            runs = [pool.submit(run_logged, case, folder) for case in CASES]
            for run in runs:
                found, printed = run.result()
                print(printed, end="")
                failures += found
    except (OSError, model_run.ModelError, calibration.CalibrationError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"cases = {len(CASES)}")
    print(f"failures = {len(failures)}")
    for case, name, detail in failures:
        print(f"failed {case}.{name}: {detail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
