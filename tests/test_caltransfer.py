# ------------------------------------------------------------------------------
# test_caltransfer.py  Known answers for the density error of the sampling path
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from scripts import caltransfer

LSB = caltransfer.LSB


def log(out, code):
    return "\n".join(f"level {k} out {x:.6e} code {y:.6e}" for k, (x, y) in enumerate(zip(out, code))) + "\n"


def levels(function):
    out = np.linspace(-1.0, 1.0, 21)
    return out, function(out / LSB)


def test_straight_line_gives_no_error():
    out, code = levels(lambda x: 0.93 * x + 3)
    gain, errors = caltransfer.density_errors(*caltransfer.read_levels(log(out, code)))
    assert gain == pytest.approx(0.93, rel=1e-6)
    assert max(abs(error) for error in errors) < 1e-6


def test_cubic_bend_shows_at_the_outer_boundaries():
    # code = x (1 + c x^2): slope 1 + 3 c x^2 against a fitted gain near 1 + c <x^2>
    out, code = levels(lambda x: x * (1 + 1e-7 * x ** 2))
    gain, errors = caltransfer.density_errors(out, code)
    assert abs(errors[0]) > abs(errors[3])
    assert abs(errors[6]) > abs(errors[3])
    assert errors[0] > 0 and errors[3] < 0


def test_flattened_top_shows_with_its_sign():
    out, code = levels(lambda x: np.where(x > 300, 300 + 0.9 * (x - 300), x))
    errors = caltransfer.density_errors(out, code)[1]
    assert errors[6] == pytest.approx(100 * (0.9 / caltransfer.density_errors(out, code)[0] - 1), abs=0.5)
    assert errors[6] < errors[0]


def test_garbled_and_short_logs_fail():
    out, code = levels(lambda x: x)
    text = log(out, code).split("\n")
    text[3] = "level 3 out 1e-3 code x1"
    with pytest.raises(caltransfer.TransferError):
        caltransfer.read_levels("\n".join(text))
    with pytest.raises(caltransfer.TransferError):
        caltransfer.read_levels(log(out[:5], code[:5]))
    with pytest.raises(caltransfer.TransferError):
        caltransfer.read_levels(log(out[::-1], code))
