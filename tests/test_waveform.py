import numpy as np
import pytest

from buscam.waveform import WaveformError, crossings, first_crossing, read_wrdata
from conftest import write_wave


def test_reads_columns(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    wave = read_wrdata(write_wave(tmp_path / "w.txt", time, {"v(a)": 2 * time}))
    assert np.allclose(wave["v(a)"], 2 * time)


def test_interpolated_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(time, value, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(time, value, 0.25, "fall"), [1.75])


def test_no_crossing_raises():
    time = np.array([0.0, 1.0])
    with pytest.raises(WaveformError):
        first_crossing(time, np.array([0.0, 0.1]), 0.5, "rise")


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["short_row.txt", "not_a_number.txt", "time_backwards.txt", "no_header.txt"])
def test_garbled_files(cases, name):
    with pytest.raises(WaveformError):
        read_wrdata(cases / name)


def test_unknown_column(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    wave = read_wrdata(write_wave(tmp_path / "w.txt", time, {"v(a)": time}))
    with pytest.raises(WaveformError):
        wave["v(b)"]
