import numpy as np
import pytest

from buscam import droop
from buscam.waveform import WaveformError, read_wrdata
from conftest import ramp, write_wave

VDD = 1.8
STEP_AT, DECIDE_AT, SAMPLE_AT, AZ_END = 10e-9, 15e-9, 16e-9, 8e-9


def probe(path, size, threshold=0.24, sense=0.8, late_dip=0.0):
    """One probe: ML steps down by size at STEP_AT; a miss is latched when size exceeds threshold.

    late_dip takes the line further down between the decision and the sample."""
    time = np.arange(0, 18e-9, 2e-12)
    ml = VDD - ramp(time, STEP_AT, 0.1e-9, 0, size) - ramp(time, DECIDE_AT + 0.3e-9, 0.1e-9, 0, late_dip)
    missed = size > threshold
    match = np.full_like(time, 0.0 if missed else VDD)
    return write_wave(path, time, {"vdd": np.full_like(time, VDD), "ml": ml,
                                   "match": match, "sense": np.full_like(time, sense)})


def results(paths):
    return [droop.probe_result(read_wrdata(p), STEP_AT, SAMPLE_AT, AZ_END, DECIDE_AT) for p in paths]


def test_known_threshold(tmp_path):
    paths = [probe(tmp_path / f"probe_{i}.txt", size) for i, size in enumerate([0.1, 0.2, 0.25, 0.3])]
    miss, hit = droop.threshold(results(paths))
    assert miss == pytest.approx(0.25, abs=0.5e-3)
    assert hit == pytest.approx(0.20, abs=0.5e-3)


@pytest.mark.parametrize("sizes", [[0.1, 0.3, 0.26, 0.23], [0.23, 0.26, 0.3, 0.1]])
def test_both_orders(tmp_path, sizes):
    paths = [probe(tmp_path / f"probe_{i}.txt", size) for i, size in enumerate(sizes)]
    miss, hit = droop.threshold(results(paths))
    assert (miss, hit) == (pytest.approx(0.26, abs=0.5e-3), pytest.approx(0.23, abs=0.5e-3))


def test_dip_after_decision_not_counted(tmp_path):
    paths = [probe(tmp_path / f"probe_{i}.txt", size, late_dip=0.02) for i, size in enumerate([0.2, 0.25])]
    miss, hit = droop.threshold(results(paths))
    assert (miss, hit) == (pytest.approx(0.25, abs=0.5e-3), pytest.approx(0.20, abs=0.5e-3))


def test_decision_after_sample_fails(tmp_path):
    path = probe(tmp_path / "probe_0.txt", 0.2)
    with pytest.raises(WaveformError):
        droop.probe_result(read_wrdata(path), STEP_AT, DECIDE_AT, AZ_END, SAMPLE_AT)


def test_rising_line_fails(tmp_path):
    # a step of the wrong sign lifts the ML; a miss latched then is no droop threshold
    paths = [probe(tmp_path / "probe_0.txt", 0.1), probe(tmp_path / "probe_1.txt", -0.3, threshold=-1)]
    with pytest.raises(WaveformError):
        droop.threshold(results(paths))


def test_non_monotonic_fails(tmp_path):
    paths = [probe(tmp_path / "probe_0.txt", 0.3, threshold=0.35), probe(tmp_path / "probe_1.txt", 0.25, threshold=0.2)]
    with pytest.raises(WaveformError):
        droop.threshold(results(paths))


def test_no_miss_fails(tmp_path):
    paths = [probe(tmp_path / f"probe_{i}.txt", size) for i, size in enumerate([0.1, 0.2])]
    with pytest.raises(WaveformError):
        droop.threshold(results(paths))


ARGS = ["--step-ns", "10", "--decide-ns", "15", "--sample-ns", "16", "--az-end-ns", "8"]


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_main_prints_the_middle_of_the_last_bracket(tmp_path, monkeypatch, capsys):
    for i, size in enumerate([0.2, 0.3, 0.25, 0.22, 0.2409, 0.2418]):
        probe(tmp_path / f"probe_{i}.txt", size, threshold=0.2412)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert droop.main(ARGS + ["--max-bracket-mv", "1"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["probes"] == "6"
    assert out["droop_hit_mv"] == "240.90"
    assert out["droop_miss_mv"] == "241.80"
    assert out["droop_bracket_mv"] == "0.900"
    assert out["droop_mv"] == "241.35"


def test_main_fails_on_a_wide_last_bracket(tmp_path, monkeypatch, capsys):
    for i, size in enumerate([0.2, 0.3, 0.239, 0.2411]):
        probe(tmp_path / f"probe_{i}.txt", size)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert droop.main(ARGS + ["--max-bracket-mv", "1"]) == 1
    assert "wider than 1.0 mV" in capsys.readouterr().err
    # without a limit the same probes give their figure
    assert droop.main(ARGS) == 0
    assert figures(capsys.readouterr().out)["droop_bracket_mv"] == "2.100"


@pytest.mark.parametrize("senses", [[0.803, 0.800, 0.8012], [0.800, 0.803, 0.8012], [0.8012, 0.800, 0.803],
                                    [0.8012, 0.803, 0.800]])
def test_main_spread_in_any_order(tmp_path, monkeypatch, capsys, senses):
    # largest less smallest, wherever they fall among the probes
    for i, (size, sense) in enumerate(zip([0.2, 0.3, 0.25], senses)):
        probe(tmp_path / f"probe_{i}.txt", size, sense=sense)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert droop.main(ARGS) == 0
    assert figures(capsys.readouterr().out)["vm_spread_mv"] == "3.000"


@pytest.mark.parametrize("sizes", [[0.1, 0.15, 0.2], [0.3, 0.35, 0.4]])
def test_main_fails_on_a_range_that_does_not_bracket(tmp_path, monkeypatch, capsys, sizes):
    for i, size in enumerate(sizes):
        probe(tmp_path / f"probe_{i}.txt", size)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert droop.main(ARGS) == 1
    assert "latched a miss" in capsys.readouterr().err


def test_main_fails_without_signoff_dir(tmp_path, monkeypatch, capsys):
    # probes in the current folder are not a run's
    for i, size in enumerate([0.2, 0.3]):
        probe(tmp_path / f"probe_{i}.txt", size)
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert droop.main(ARGS) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_main_fails_without_probes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert droop.main(ARGS) == 1


def test_main_fails_on_garbled_probe(tmp_path, monkeypatch, cases):
    probe(tmp_path / "probe_0.txt", 0.1)
    (tmp_path / "probe_1.txt").write_text((cases / "not_a_number.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert droop.main(ARGS) == 1
