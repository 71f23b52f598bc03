import numpy as np
import pytest

from buscam import delay
from buscam.waveform import WaveformError, read_wrdata
from conftest import ramp, write_wave

VDD = 1.8
STEP = 1e-12


def miss_wave(path, misses, match_rises=False):
    """eval high from 10 ns to 15 ns of each 20 ns cycle; match falls delay after eval's midpoint."""
    time = np.arange(0, 20e-9 * len(misses), STEP)
    eval_line = np.zeros_like(time)
    match = np.full_like(time, VDD)
    for index, latency in enumerate(misses):
        base = 20e-9 * index
        eval_line += ramp(time, base + 10e-9, 0.2e-9, 0, VDD) - ramp(time, base + 15e-9, 0.2e-9, 0, VDD)
        # match falls with its midpoint latency after eval's midpoint, recovers in the next P
        fall = ramp(time, base + 10.1e-9 + latency - 0.05e-9, 0.1e-9, 0, VDD)
        rise = ramp(time, base + 16e-9, 0.1e-9, 0, VDD)
        match -= fall - rise
    if match_rises:
        match = VDD - match
    return write_wave(path, time, {"vdd": np.full_like(time, VDD), "eval": eval_line, "match": match})


def windows(count):
    return [(20e-9 * index + 5e-9, 20e-9 * index + 19e-9) for index in range(count)]


def test_known_delay(tmp_path):
    wave = read_wrdata(miss_wave(tmp_path / "m.txt", [1.2e-9]))
    assert delay.miss_delay(wave, windows(1)[0]) == pytest.approx(1.2e-9, abs=2e-12)


@pytest.mark.parametrize("order", [[1.0e-9, 1.5e-9], [1.5e-9, 1.0e-9]])
def test_worst_of_two_in_both_orders(tmp_path, order):
    wave = read_wrdata(miss_wave(tmp_path / "m.txt", order))
    assert delay.worst_miss_delay(wave, windows(2)) == pytest.approx(1.5e-9, abs=2e-12)


def test_swapped_output_edge_fails(tmp_path):
    # match rising where it must fall: the output polarity is swapped
    wave = read_wrdata(miss_wave(tmp_path / "m.txt", [1.2e-9], match_rises=True))
    with pytest.raises(WaveformError):
        delay.miss_delay(wave, windows(1)[0])


def test_output_before_edge_fails(tmp_path):
    # match already low at the evaluate edge would give a negative delay
    wave = read_wrdata(miss_wave(tmp_path / "m.txt", [-0.5e-9]))
    with pytest.raises(WaveformError):
        delay.miss_delay(wave, windows(1)[0])


def test_no_latch_inside_evaluate_fails(tmp_path):
    # a miss that only lands after eval has fallen was never latched in its cycle
    wave = read_wrdata(miss_wave(tmp_path / "m.txt", [5.5e-9]))
    with pytest.raises(WaveformError):
        delay.miss_delay(wave, windows(1)[0])


@pytest.mark.parametrize("order", [[1.2e-9, 0.8e-9], [0.8e-9, 1.2e-9]])
def test_main_prints_the_worst_in_both_orders(tmp_path, monkeypatch, capsys, order):
    miss_wave(tmp_path / "miss.txt", order)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert delay.main(["--miss", "5,19", "--miss", "25,39"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert out == {"delay_0_ns": f"{order[0] * 1e9:.4f}", "delay_1_ns": f"{order[1] * 1e9:.4f}",
                   "delay_ns": "1.2000"}


def test_main_fails_without_signoff_dir(tmp_path, monkeypatch, capsys):
    # a miss.txt in the current folder is not a run's
    miss_wave(tmp_path / "miss.txt", [1.2e-9])
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert delay.main(["--miss", "5,19"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_main_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert delay.main(["--miss", "5,19"]) == 1


def test_main_fails_on_garbled_file(tmp_path, monkeypatch, cases):
    (tmp_path / "miss.txt").write_text((cases / "short_row.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert delay.main(["--miss", "5,19"]) == 1


def test_edge_train_order(tmp_path):
    time = np.arange(0, 20e-9, STEP)
    lines = {"vdd": np.full_like(time, VDD)}
    lines["eval"] = ramp(time, 10e-9, 0.1e-9, 0, VDD) - ramp(time, 15e-9, 0.1e-9, 0, VDD)
    rise_at = {"az": 10.1, "kick": 10.15, "pre_n": 10.2, "sl_en": 10.3, "lat": 10.35}
    fall_at = {"lat": 15.1, "sl_en": 15.15, "pre_n": 15.2, "kick": 15.3, "az": 15.4}
    for name in rise_at:
        edge = ramp(time, rise_at[name] * 1e-9, 0.02e-9, 0, VDD) - ramp(time, fall_at[name] * 1e-9, 0.02e-9, 0, VDD)
        lines[name] = VDD - edge if name == "az" else edge
    wave = read_wrdata(write_wave(tmp_path / "t.txt", time, lines))
    _, gaps = delay.edge_train(wave, 5e-9, 19e-9, "rise")
    assert gaps == pytest.approx([50e-12, 50e-12, 100e-12, 50e-12], abs=2e-12)
    _, gaps = delay.edge_train(wave, 12e-9, 19e-9, "fall")
    assert gaps == pytest.approx([50e-12, 50e-12, 100e-12, 100e-12], abs=2e-12)


def train_wave(path, rise_at, fall_at):
    """One miss cycle of miss_wave with the phase lines crossing at the given times in ns."""
    time = np.arange(0, 20e-9, STEP)
    lines = {"vdd": np.full_like(time, VDD)}
    lines["eval"] = ramp(time, 10e-9, 0.2e-9, 0, VDD) - ramp(time, 15e-9, 0.2e-9, 0, VDD)
    lines["match"] = VDD - ramp(time, 11.25e-9, 0.1e-9, 0, VDD) + ramp(time, 16e-9, 0.1e-9, 0, VDD)
    for name in rise_at:
        edge = ramp(time, rise_at[name] * 1e-9, 0.02e-9, 0, VDD) - ramp(time, fall_at[name] * 1e-9, 0.02e-9, 0, VDD)
        lines[name] = VDD - edge if name == "az" else edge
    return write_wave(path, time, lines)


# smallest gap on the falling train (lat to sl_en, 30 ps), then on the rising one (kick to pre_n, 35 ps)
TRAINS = [
    ({"az": 10.2, "kick": 10.3, "pre_n": 10.4, "sl_en": 10.5, "lat": 10.6},
     {"lat": 15.2, "sl_en": 15.23, "pre_n": 15.33, "kick": 15.43, "az": 15.53}, "30.0"),
    ({"az": 10.2, "kick": 10.3, "pre_n": 10.335, "sl_en": 10.5, "lat": 10.6},
     {"lat": 15.2, "sl_en": 15.3, "pre_n": 15.4, "kick": 15.5, "az": 15.6}, "35.0"),
]


@pytest.mark.parametrize("rise_at, fall_at, smallest", TRAINS)
def test_main_prints_the_smallest_gap_of_either_train(tmp_path, monkeypatch, capsys, rise_at, fall_at, smallest):
    train_wave(tmp_path / "miss.txt", rise_at, fall_at)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert delay.main(["--miss", "5,19", "--train", "5,19"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert out["gap_min_ps"] == smallest
    assert out["delay_ns"] == "1.2000"
