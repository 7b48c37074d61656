# ------------------------------------------------------------------------------
# test_top_codes.py  Known answers for the whole-circuit code error
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from scripts import top_codes

VDDD = 1.2
PERIOD = 1e-6


def write_run(path, codes, inputs, cal_start=None, valid_late=0, zero_samplings=0, drop=None, garble=False, squeeze=None):
    """A run of len(codes) conversions, each sampling at k us and strobing its code at k + 0.9 us."""
    total = len(codes) + zero_samplings + 1
    time = np.arange(0, total * PERIOD, 1e-9)
    columns = {name: np.zeros_like(time) for name in top_codes.COLUMNS}
    columns["time"] = time
    columns["v(vddd)"][:] = VDDD
    columns["v(vinp)"][:] = 0.6
    columns["v(vinn)"][:] = 0.6
    phase = np.mod(time, PERIOD)
    columns["v(xdut.xanalog.sample)"][(phase > 0.05e-6) & (phase < 0.2e-6)] = VDDD
    columns["v(xdut.xanalog.drv_en)"][phase >= 0.23e-6] = VDDD
    if squeeze is not None:
        columns["v(xdut.xanalog.drv_en)"][(time >= squeeze * PERIOD + 0.205e-6) & (time < squeeze * PERIOD + 0.23e-6)] = VDDD
    for k, (code, vin) in enumerate(zip(codes, inputs)):
        span = (time >= k * PERIOD) & (time < (k + 1) * PERIOD)
        columns["v(vinp)"][span] = 0.6 + vin / 2
        columns["v(vinn)"][span] = 0.6 - vin / 2
        strobe = (time >= k * PERIOD + 0.9e-6) & (time < k * PERIOD + 0.9625e-6)
        columns["v(valid)"][strobe] = VDDD
        held = (time >= k * PERIOD + 0.9e-6) & (time < (k + 1) * PERIOD + 0.9e-6)
        for bit in range(10):
            if code >> bit & 1:
                columns[f"v(code{bit})"][held] = VDDD
    first_zero = len(codes) * PERIOD
    if cal_start is not None:
        columns["v(cal_start)"][time >= cal_start] = VDDD
    for k in range(zero_samplings):
        columns["v(xdut.xanalog.zero)"][(time >= first_zero + k * PERIOD) & (time < first_zero + k * PERIOD + 0.3e-6)] = VDDD
    for k in range(valid_late):
        columns["v(valid)"][(time >= first_zero + k * PERIOD + 0.9e-6) & (time < first_zero + k * PERIOD + 0.96e-6)] = VDDD
    names = [name for name in top_codes.COLUMNS if name != drop]
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][row]:.6e}" for name in names) for row in range(len(time))]
    if garble:
        lines[len(lines) // 2] = "1.0e-6 x"
    path.write_text("\n".join(lines) + "\n")
    return path


def centre(code):
    return (code - 511.25) * top_codes.LSB


def figures(capsys, *argv):
    assert top_codes.main([str(argument) for argument in argv]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_ideal_code_at_boundaries():
    assert top_codes.ideal_code(0.0) == 512
    assert top_codes.ideal_code(-1e-9) == 511
    assert top_codes.ideal_code(centre(37)) == 37
    assert top_codes.ideal_code(-0.9) == 0
    assert top_codes.ideal_code(0.9) == 1023


def test_exact_codes_give_zero(tmp_path, capsys):
    codes = [37, 229, 466, 581, 803, 988]
    path = write_run(tmp_path / "top.dat", codes, [centre(code) for code in codes])
    assert figures(capsys, path, "--expect", 6)["code_error_lsb"] == 0


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_largest_error_in_either_order(tmp_path, capsys, order):
    codes = [100, 400, 700, 900]
    inputs = [centre(code) for code in codes]
    outputs = list(codes)
    outputs[order[0]] += 3
    outputs[order[1]] -= 1
    path = write_run(tmp_path / "top.dat", outputs, inputs)
    assert figures(capsys, path, "--expect", 4)["code_error_lsb"] == 3


def test_error_is_not_halved_or_doubled(tmp_path, capsys):
    codes = [300, 600]
    path = write_run(tmp_path / "top.dat", [302, 600], [centre(code) for code in codes])
    assert figures(capsys, path, "--expect", 2)["code_error_lsb"] == 2


def test_swapped_input_sign_is_seen(tmp_path, capsys):
    codes = [300, 700]
    path = write_run(tmp_path / "top.dat", codes, [-centre(code) - top_codes.LSB for code in codes])
    assert figures(capsys, path, "--expect", 2)["code_error_lsb"] >= 300


def test_calibration_counts(tmp_path, capsys):
    codes = [512, 513]
    path = write_run(tmp_path / "top.dat", codes, [centre(code) for code in codes],
                     cal_start=1.95e-6, valid_late=1, zero_samplings=2)
    result = figures(capsys, path, "--expect", 3)
    assert result["valid_in_calibration"] == 1
    assert result["zero_conversions"] == 2


def test_wrong_count_fails(tmp_path):
    path = write_run(tmp_path / "top.dat", [10, 20], [centre(10), centre(20)])
    assert top_codes.main([str(path), "--expect", "6"]) == 1


def test_missing_file_fails(tmp_path):
    assert top_codes.main([str(tmp_path / "none.dat")]) == 1


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path / "top.dat", [10], [centre(10)], drop="v(code3)")
    assert top_codes.main([str(path), "--expect", "1"]) == 1


def test_garbled_row_fails(tmp_path):
    path = write_run(tmp_path / "top.dat", [10], [centre(10)], garble=True)
    assert top_codes.main([str(path), "--expect", "1"]) == 1


def test_bench_inputs_fall_inside_their_codes():
    for code in (37, 229, 466, 581, 803, 988):
        assert top_codes.ideal_code(centre(code)) == code
        assert math.isclose(centre(code) / top_codes.LSB % 1, 0.75, abs_tol=1e-9)


@pytest.mark.parametrize("squeezed", [0, 3])
def test_release_gaps_take_the_shortest(tmp_path, capsys, squeezed):
    codes = [100, 400, 700, 900]
    path = write_run(tmp_path / "top.dat", codes, [centre(code) for code in codes], squeeze=squeezed)
    result = figures(capsys, path, "--expect", 4)
    assert result["sample_release_ns"] == pytest.approx(5, abs=1.5)
    assert result["drive_release_ns"] == pytest.approx(50, abs=1.5)


def test_release_gaps_known_answer(tmp_path, capsys):
    codes = [100, 400]
    path = write_run(tmp_path / "top.dat", codes, [centre(code) for code in codes])
    result = figures(capsys, path, "--expect", 2)
    assert result["sample_release_ns"] == pytest.approx(30, abs=1.5)
    assert result["drive_release_ns"] == pytest.approx(50, abs=1.5)
