import math
from types import SimpleNamespace

import numpy as np
import pytest

from buscam import model
from buscam.model import ModelError
from conftest import ramp, write_wave

FF = 1e-15


# terms, worked by hand

def test_kick_term_and_voltage():
    # Ck = 5 fF, Cc = 35 fF, C_in = 50 fF at 1.8 V: 1.8 * 5 / 35 = 257.14 mV, Vk = 1.8 * 5 / 50 = 180 mV
    assert model.kick_term(1.8, 5 * FF, 35 * FF) == pytest.approx(0.257142857)
    assert model.kick_voltage(1.8, 5 * FF, 50 * FF) == pytest.approx(0.180)
    # Vk * C_in / Cc is the same kick in line droop
    assert model.kick_voltage(1.8, 5 * FF, 50 * FF) * 50 / 35 == pytest.approx(model.kick_term(1.8, 5 * FF, 35 * FF))


def test_kick_term_refuses_no_coupling():
    with pytest.raises(ModelError, match="coupling capacitance"):
        model.kick_term(1.8, 5 * FF, 0.0)
    with pytest.raises(ModelError, match="sense input capacitance"):
        model.kick_voltage(1.8, 5 * FF, -1 * FF)


def test_residual_term():
    # 2 mV left on 50 fF, referred through 35 fF: 2 * 50 / 35 = 2.857 mV
    assert model.residual_term(2e-3, 50 * FF, 35 * FF) == pytest.approx(2.857142857e-3)
    assert model.residual_term(-2e-3, 50 * FF, 35 * FF) == pytest.approx(-2.857142857e-3)


def test_injection_edge_and_decision_terms():
    # -0.2 fC on 35 fF: -5.714 mV; 0.35 fC: 10 mV
    assert model.injection_term(-0.2 * FF, 35 * FF) == pytest.approx(-5.714285714e-3)
    assert model.edge_term(0.35 * FF, 35 * FF) == pytest.approx(10e-3)
    assert model.decision_term(-0.07 * FF, 35 * FF) == pytest.approx(-2e-3)


def test_lift_term():
    assert model.lift_term(1.790, 1.800) == pytest.approx(-0.010)
    assert model.lift_term(1.821, 1.800) == pytest.approx(0.021)


def test_supply_term():
    # 0.1 V step, 10 fC/V into the input, trip shift 0.4 V/V on 50 fF, line rise 0.2 V/V:
    # 0.1 * ((10 - 0.4 * 50) / 35 + 0.2) = 0.1 * (-0.285714 + 0.2) = -8.571 mV
    assert model.supply_term(0.1, 10 * FF, 0.4, 50 * FF, 35 * FF, 0.2) == pytest.approx(-8.571428571e-3)
    assert model.supply_term(-0.1, 10 * FF, 0.4, 50 * FF, 35 * FF, 0.2) == pytest.approx(8.571428571e-3)


def test_sampling_noise():
    # sqrt(k * 300.15 K / 50 fF) = 0.2879 mV on the input, times 50 / 35 on the line
    expected = math.sqrt(1.380649e-23 * 300.15 / 50e-15) * 50 / 35
    assert model.sampling_noise(27.0, 50 * FF, 35 * FF) == pytest.approx(expected)
    assert expected == pytest.approx(4.113e-4, rel=1e-3)


def test_band_noise_flat_density():
    # 1 nV/rtHz flat from 1 MHz to 1 GHz, band from 100 MHz: sqrt(1e-18 * 9e8) = 30 uV out, gain 10: 3 uV
    frequency = np.logspace(6, 9, 301)
    density = np.full_like(frequency, 1e-9)
    gain = np.full_like(frequency, 10.0)
    assert model.band_noise(frequency, density, gain, 1e8) == pytest.approx(3e-6, rel=1e-6)


def test_band_noise_refuses_a_band_outside_the_spectrum():
    frequency = np.logspace(6, 9, 31)
    with pytest.raises(ModelError, match="outside the spectrum"):
        model.band_noise(frequency, np.ones(31), np.ones(31), 1e10)


def test_threshold_sums_its_terms():
    terms = {"kick": 0.250, "lift": -0.005, "injection": -0.007, "edges": 0.008, "residual": 0.001, "decision": -0.005}
    assert model.threshold(terms) == pytest.approx(0.242)


def test_error_pct_both_orders():
    assert model.error_pct(0.240, 0.250) == pytest.approx(4.0)
    assert model.error_pct(0.260, 0.250) == pytest.approx(4.0)
    assert model.error_pct(0.250, 0.240) == pytest.approx(4.1666667)
    with pytest.raises(ModelError, match="not positive"):
        model.error_pct(0.25, 0.0)


# error-rate model

TIMES = {"az_open": 11.4e-9, "lat_close": 16.4e-9, "sl_en": 12.0e-9, "pre_end": 11.9e-9}


def test_seen_step_by_landing():
    tau = 0.3e-9
    # wholly after AZ opens and before the latch closes: all of it
    assert model.seen_step(np.array([13e-9]), TIMES, tau)[0] == pytest.approx(1.0)
    # after the latch closes: none
    assert model.seen_step(np.array([17e-9]), TIMES, tau)[0] == pytest.approx(0.0)
    # 5 ns before AZ opens: settled out
    assert model.seen_step(np.array([6e-9]), TIMES, tau)[0] == pytest.approx(0.0, abs=1e-6)
    # ending as AZ opens: its middle is 0.25 ns before, so exp(-0.25 / 0.3) of it is left
    assert model.seen_step(np.array([10.9e-9]), TIMES, tau)[0] == pytest.approx(math.exp(-0.25 / 0.3))
    # half done as AZ opens: half seen outright, and of the half before, exp(0) is left
    assert model.seen_step(np.array([11.15e-9]), TIMES, tau)[0] == pytest.approx(1.0)


class FixedBits:
    def __init__(self, raw):
        self.bit_generator = SimpleNamespace(random_raw=lambda count: np.array(raw, dtype=np.uint64)[:count])


def test_mismatches_known_words():
    lanes = lambda words: sum(int(word) << (16 * index) for index, word in enumerate(words))
    key, key_care = 0x00FF, 0x0F0F
    data = [0x00FF, 0xFF00, 0x00F0, 0x0000, 0xFFFF, 0x00FF, 0x0F00, 0x0000]
    care = [0xFFFF, 0xFFFF, 0xFFFF, 0x0000, 0x00FF, 0xF0F0, 0xFFFF, 0x0001]
    raw = [lanes(data[:4]), lanes(data[4:]), lanes(care[:4]), lanes(care[4:]), key | key_care << 16]
    k = model.mismatches(FixedBits(raw), 1)
    # compared columns are care & key_care; mismatches are data ^ key there
    expected = [bin((d ^ key) & c & key_care).count("1") for d, c in zip(data, care)]
    assert k.tolist() == [expected]
    assert expected == [0, 8, 4, 0, 0, 0, 8, 1]


def params(threshold=0.25, noise=0.001, leak=0.0, rate_16=16 * 0.5e9, supply=0.0):
    return {"times_s": dict(TIMES), "threshold_v": threshold, "noise_v": noise, "vdd": 1.8, "tau_az_s": 0.3e-9,
            "supply_per_volt": supply, "leak_rate_v_per_s": leak, "droop_rate_16_v_per_s": rate_16}


def test_droop_table():
    table = model.droop_table(params())
    # 4.4 ns less 0.3 ns driver and 0.7 ns sense: 3.4 ns at 0.5 V/ns a bit, capped at the rail
    assert table[1] == pytest.approx(1.7)
    assert table[2] == pytest.approx(1.8)
    assert table[0] == pytest.approx(0.0)


def searches_holding(seed, count, bits):
    """Searches of the same random stream as search_errors that hold a word with this many mismatches."""
    rng = np.random.default_rng(seed)
    rng.random(count, dtype=np.float32)
    rng.integers(0, 2, count, dtype=np.int8)
    k = model.mismatches(rng, count)
    return int(np.count_nonzero((k == bits).any(axis=1)))


def test_error_rate_counts_a_failing_match_and_a_failing_miss_in_either_order():
    assert model.search_errors(np.random.default_rng(1), params(), 20000) == 0
    # matches leak past the threshold while misses are clean: every search holding a match is wrong
    leaky = params(leak=0.3 / 4.5e-9)
    assert model.search_errors(np.random.default_rng(2), leaky, 20000) == searches_holding(2, 20000, 0)
    # one-bit misses droop short of the threshold while matches are clean: every search holding one is wrong
    slow = params(rate_16=16 * 0.05e9)
    assert model.search_errors(np.random.default_rng(3), slow, 20000) == searches_holding(3, 20000, 1)


# garbled and missing simulation output

def test_missing_output(tmp_path):
    with pytest.raises(ModelError, match="no such simulation output"):
        model.read_spectrum(tmp_path / "noise_spectrum")


def test_garbled_spectrum(cases):
    with pytest.raises(ModelError, match="not a number"):
        model.read_spectrum(cases / "model_spectrum_garbled.txt")


def test_wrong_columns(cases):
    with pytest.raises(ModelError, match="must name the columns"):
        model.read_spectrum(cases / "model_sweep_turn.txt")


def test_decision_level(cases):
    assert model.decision_level(cases / "model_sweep_turn.txt") == pytest.approx(0.815)
    with pytest.raises(ModelError, match="does not turn from miss to hit"):
        model.decision_level(cases / "model_sweep_no_turn.txt")


def test_failure_patterns(cases):
    assert model.FAILURE.search((cases / "model_log_gmin_recovered.txt").read_text()) is None
    assert model.FAILURE.search((cases / "model_log_timestep.txt").read_text()) is not None


def test_fit_fails_clearly_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["fit"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_fit_fails_without_signoff_dir_alone(tmp_path, monkeypatch, capsys):
    # every other input is there; the run folder must not fall back to the current one
    for name in ("header.spice", "ml_slice4.spice"):
        (tmp_path / name).write_text("* typed-in netlist\n")
    settings = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "ml_slice4.spice",
                "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(model, "fit", lambda *args: pytest.fail("the fit ran without a run folder"))
    assert model.main(["fit"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["header.spice", "ml_slice4.spice"]


def test_fit_fails_on_a_missing_header(tmp_path, capsys):
    assert model.main(["fit", "--folder", str(tmp_path), "--header", str(tmp_path / "none.spice"),
                       "--netlist", str(tmp_path / "none.spice"), "--corner", "tt", "--vdd", "1.8",
                       "--temp", "27"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_error_rate_refuses_a_missing_or_garbled_fit(cases, tmp_path, capsys):
    assert model.main(["error-rate", "--fit", str(tmp_path / "model.json")]) == 1
    assert "run the model bench first" in capsys.readouterr().err
    assert model.main(["error-rate", "--fit", str(cases / "model_fit_garbled.json")]) == 1
    assert "not a fitted model" in capsys.readouterr().err


# bisection probes

def probe_wave(tmp_path, step, dip):
    time = np.linspace(0, 17.5e-9, 3501)
    ml = 1.8 - ramp(time, 13.0e-9, 0.1e-9, 0.0, step) - ramp(time, 16.8e-9, 0.05e-9, 0.0, dip)
    match = np.full_like(time, 1.8 if step < 0.25 else 0.0)
    columns = {"vdd": np.full_like(time, 1.8), "ml": ml, "match": match, "sense": np.full_like(time, 0.85)}
    return model.read_wrdata(write_wave(tmp_path / f"probe_{step}", time, columns))


def test_probe_droop_ends_at_the_latch(tmp_path):
    wave = probe_wave(tmp_path, 0.24, 0.02)
    droop, miss = model.probe_droop(wave, 16.4e-9)
    assert droop == pytest.approx(0.24, abs=1e-6) and not miss
    # read until the sample, the dip after the latch closed adds to it
    assert model.probe_droop(wave, 17.0e-9)[0] == pytest.approx(0.26, abs=1e-6)


def test_bracket_in_either_order():
    for results, miss_probe, hit_probe in (([(0.26, True), (0.2496, False), (0.2504, True)], 2, 1),
                                           ([(0.2504, True), (0.2496, False), (0.26, True)], 0, 1)):
        found = model.bracket(results)
        assert (found.miss, found.hit) == (0.2504, 0.2496)
        assert (found.miss_probe, found.hit_probe) == (miss_probe, hit_probe)
        assert found.middle == pytest.approx(0.25) and found.width == pytest.approx(0.0008)
        assert found.problem == ""


def test_crossed_bracket_names_its_probes():
    found = model.bracket([(0.25, True), (0.24, False), (0.26, False), (0.255, True)])
    assert found.middle is None and found.width is None
    assert (found.miss, found.hit) == (0.25, 0.26)
    assert found.problem == ("the probes latched out of order: probe 2 held a match at a droop of 260.00 mV "
                             "while probe 0 latched a miss at 250.00 mV")


def test_bracket_at_either_end_of_the_probe_range():
    below = model.bracket([(0.25, True), (0.26, True), (0.055, True)])
    assert below.middle is None and below.hit is None and below.miss == 0.055
    assert "below the probe range, whose smallest droop is 55.00 mV (probe 2)" in below.problem
    above = model.bracket([(0.25, False), (0.52, False), (0.26, False)])
    assert above.middle is None and above.miss is None and above.hit == 0.52
    assert "above the probe range, whose largest droop is 520.00 mV (probe 1)" in above.problem


def test_bracket_refuses_a_miss_without_droop():
    found = model.bracket([(-0.001, True), (0.24, False)])
    assert found.middle is None and "probe 0 latched a miss with the line not drooping" in found.problem


def test_bracket_wider_than_a_millivolt_has_no_middle():
    found = model.bracket([(0.2512, True), (0.2500, False)])
    assert found.middle is None and found.width == pytest.approx(0.0012)
    assert found.problem == ("the last bracket, from probe 1 at 250.00 mV to probe 0 at 251.20 mV, is wider "
                             "than 1.0 mV")
    assert model.bracket([(0.2509, True), (0.2500, False)]).middle == pytest.approx(0.25045)


CLOSED = model.bracket([(0.2504, True), (0.2496, False)])


def test_compare_on_a_closed_bracket():
    found = model.compare({"threshold_v": 0.240}, CLOSED, CLOSED)
    assert found["transistors_v"] == pytest.approx(0.250)
    assert found["threshold_error_pct"] == pytest.approx(4.0)
    assert not found["threshold_error_is_bound"] and found["transistors_problem"] == ""


def test_compare_gives_no_error_on_a_crossed_bracket():
    crossed = model.bracket([(0.25, True), (0.26, False)])
    found = model.compare({"threshold_v": 0.240}, crossed, CLOSED)
    assert found["threshold_error_pct"] is None and not found["threshold_error_is_bound"]
    assert (found["transistors_miss_v"], found["transistors_hit_v"]) == (0.25, 0.26)
    assert found["transistors_v"] is None and found["transistors_bracket_v"] is None
    # the bracket read to the sample closed: its middle is still given
    assert found["transistors_to_sample_v"] == pytest.approx(0.250)


def test_compare_gives_no_error_on_a_wide_bracket():
    wide = model.bracket([(0.2530, True), (0.2500, False)])
    found = model.compare({"threshold_v": 0.240}, wide, wide)
    assert found["threshold_error_pct"] is None and found["transistors_v"] is None
    assert found["transistors_bracket_v"] == pytest.approx(0.003)


def test_compare_bounds_the_error_beyond_the_probe_range():
    below = model.bracket([(0.10, True), (0.20, True)])
    # the transistors' threshold lies below 100 mV: a model at 250 mV is at least 150 % off
    found = model.compare({"threshold_v": 0.250}, below, below)
    assert found["threshold_error_pct"] == pytest.approx(150.0) and found["threshold_error_is_bound"]
    assert found["transistors_v"] is None and found["transistors_miss_v"] == 0.10
    # a model below the range's end may be right, so nothing bounds its error
    low = model.compare({"threshold_v": 0.050}, below, below)
    assert low["threshold_error_pct"] is None and not low["threshold_error_is_bound"]
    above = model.bracket([(0.40, False), (0.30, False)])
    # above 400 mV: a model at 250 mV is at least 37.5 % off
    assert model.compare({"threshold_v": 0.250}, above, above)["threshold_error_pct"] == pytest.approx(37.5)
    assert model.compare({"threshold_v": 0.450}, above, above)["threshold_error_pct"] is None


def test_transistor_notes_say_what_the_error_is():
    below = model.bracket([(0.10, True), (0.20, True)])
    params = {"threshold_v": 0.250}
    params.update(model.compare(params, below, CLOSED))
    assert model.transistor_notes(params) == [
        "transistors: every probe latched a miss: the threshold lies below the probe range, whose smallest droop "
        "is 100.00 mV (probe 0), so threshold_error_pct is the model's error against that end, the least its "
        "error can be"]
    assert "threshold_error_pct = 150.00" in model.transistor_figures(params)
    crossed = model.bracket([(0.25, True), (0.26, False)])
    params = {"threshold_v": 0.250}
    params.update(model.compare(params, crossed, crossed))
    assert model.transistor_notes(params) == [
        "transistors: the probes latched out of order: probe 1 held a match at a droop of 260.00 mV while probe 0 "
        "latched a miss at 250.00 mV, so threshold_error_pct has no value",
        "transistors, droop read to the sample: the probes latched out of order: probe 1 held a match at a droop "
        "of 260.00 mV while probe 0 latched a miss at 250.00 mV"]
    assert not any(line.startswith(("threshold_error_pct", "transistors_mv", "transistors_bracket_mv"))
                   for line in model.transistor_figures(params))


def test_edge_order_line():
    times = {"az_open": 1.0, "kick": 2.0, "pre_end": 3.0, "sl_en": 4.0, "lat_open": 5.0, "lat_close": 6.0}
    assert model.edge_order(times) == (model.ORDER, True)
    assert model.order_line(times) == "edges in the design's order: az_open kick pre_end sl_en lat_open lat_close"
    late = dict(times, az_open=3.5)
    assert model.edge_order(late) == (("kick", "pre_end", "az_open", "sl_en", "lat_open", "lat_close"), False)
    assert model.order_line(late).startswith("edges out of the design's order: kick pre_end az_open sl_en")


def test_edge_windows_in_either_order():
    # AZ opens at 1.3: injection from 1.0 to the kick's start at 2.0, the kick until its plate settles at 3.0
    designed = model.edge_windows(1.3e-9, 2.0e-9, 3.0e-9, 5.0e-9)
    assert designed == {"injection": [(pytest.approx(1.0e-9), 2.0e-9)], "kick": [(2.0e-9, 3.0e-9)],
                        "edges": [(3.0e-9, 5.0e-9)]}
    # AZ opens inside the kick's window: the kick stays whole and takes the injection
    inside = model.edge_windows(2.5e-9, 2.0e-9, 3.0e-9, 5.0e-9)
    assert inside["kick"] == [(2.0e-9, pytest.approx(2.2e-9)), (pytest.approx(2.2e-9), 3.0e-9)]
    assert inside["injection"] == [] and inside["edges"] == [(3.0e-9, 5.0e-9)]
    # AZ opens after the plate settles: edges until 0.3 ns before it, then the injection to the end
    late = model.edge_windows(4.0e-9, 2.0e-9, 3.0e-9, 5.0e-9)
    assert late == {"kick": [(2.0e-9, 3.0e-9)], "edges": [(3.0e-9, pytest.approx(3.7e-9))],
                    "injection": [(pytest.approx(3.7e-9), 5.0e-9)]}


def test_bracket_without_a_width_limit():
    wide = model.bracket([(0.2530, True), (0.2500, False)], widest=None)
    assert wide.problem == "" and wide.middle == pytest.approx(0.2515)
