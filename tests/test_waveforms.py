# ------------------------------------------------------------------------------
# test_waveforms.py  The shared reader of wrdata tables
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from scripts import waveforms


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_columns_by_name_in_lower_case(tmp_path):
    path = write(tmp_path / "good.dat", ["time v(A) v(b)", "0 1 2", "1e-9 3 4"])
    waves = waveforms.read_waveforms(path, ["time", "v(a)"])
    assert list(waves) == ["time", "v(a)"]
    assert np.allclose(waves["v(a)"], [1, 3])


@pytest.mark.parametrize("lines", [
    ["time v(a)", "0 1", "1e-9 x"],          # garbled row
    ["time v(a)", "0 1", "1e-9"],            # short row
    ["time v(a)", "0 1"],                    # one row only
    ["time v(a)", "0 1", "1e-9 nan"],        # not finite
    ["time v(b)", "0 1", "1e-9 2"],          # column missing
])
def test_broken_tables_raise(tmp_path, lines):
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_waveforms(write(tmp_path / "bad.dat", lines), ["time", "v(a)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        waveforms.read_waveforms(tmp_path / "none.dat", ["time"])


def test_crossings_interpolate_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert np.allclose(waveforms.crossings(time, wave, 0.25, rising=True), [0.25])
    assert np.allclose(waveforms.crossings(time, wave, 0.25, rising=False), [2.75])
