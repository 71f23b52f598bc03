"""The model bench's measurements on typed-in waveforms with known capacitances, charges, lift and
time constant, laid out as the decks write them and read as fit() reads them."""

import contextlib
import io
import json
import math

import numpy as np
import pytest

from buscam import model
from buscam.model import ModelError
from buscam.waveform import WaveformError, read_wrdata
from conftest import ramp, write_wave

# pytest.approx keeps an absolute tolerance of 1e-12 beside any relative one, more than a whole
# femtofarad or femtocoulomb, so every comparison here sets abs=0
FF = 1e-15
NS = 1e-9
VDD = 1.8
STEP = 2e-12

# probe cycle, 50 % crossings of the phase lines (50 ps edges); the full miss runs 10 ns earlier
EDGES = {"az_open": 11.40, "kick": 11.46, "pre_end": 11.56, "sl_en": 11.66, "lat_open": 11.72}
FALLS = {"lat": 16.30, "sl_en": 16.33, "pre_n": 16.36, "kick": 16.38, "az": 16.40}
PHASE_EDGE = 0.05

# the circuit behind the waveforms
VM = 0.85
SETTLE_FROM = 0.30
TAU_AZ = 0.6 * NS
LIFT = -0.012
TAU_MISS = 0.8 * NS
MISS_START = 2.9 * NS
LATE_DIP = 0.014
LEAK = 2e6
ML_PER_VOLT = 0.196
CK = 5.0 * FF
CC_DOWN, CC_UP = 35.0 * FF, 37.0 * FF
PLATE_RISE, PLATE_FALL = 9.5 * FF, 10.5 * FF
C_IN = 51.0 * FF
Q_INJECTION = -0.25 * FF
Q_EDGES = 0.30 * FF
V_DECISION = VM - 0.004
V_STATIC = VM - 0.002
TRIP_SHIFT = 0.368


def smooth(time, start, width):
    """Half-cosine edge from 0 to 1, starting at start and lasting width."""
    x = np.clip((time - start) / width, 0.0, 1.0)
    return 0.5 - 0.5 * np.cos(np.pi * x)


def smooth_rate(time, start, width):
    inside = (time > start) & (time < start + width)
    return np.where(inside, np.pi / (2 * width) * np.sin(np.pi * (time - start) / width), 0.0)


def phase_line(time, rise_ns, fall_ns, inverted=False):
    """A phase line high from rise to fall in both cycles (50 % crossings given in ns)."""
    line = np.zeros_like(time)
    for offset in (-10.0, 0.0):
        line += ramp(time, (rise_ns + offset - PHASE_EDGE / 2) * NS, PHASE_EDGE * NS, 0, VDD)
        line -= ramp(time, (fall_ns + offset - PHASE_EDGE / 2) * NS, PHASE_EDGE * NS, 0, VDD)
    return VDD - line if inverted else line


def phase_lines(time, edges=EDGES):
    return {
        "az": phase_line(time, edges["az_open"], FALLS["az"], inverted=True),
        "kick": phase_line(time, edges["kick"], FALLS["kick"]),
        "pre_n": phase_line(time, edges["pre_end"], FALLS["pre_n"]),
        "sl_en": phase_line(time, edges["sl_en"], FALLS["sl_en"]),
        "lat": phase_line(time, edges["lat_open"], FALLS["lat"]),
    }


def full_miss_line(time):
    """All 16 stacks discharge the line from MISS_START; precharge restores it as pre_n falls."""
    precharge = (FALLS["pre_n"] - 10.0) * NS
    fallen = VDD * np.exp(-np.clip(time - MISS_START, 0.0, None) / TAU_MISS)
    restored = ramp(time, precharge, 0.6 * NS, float(VDD * np.exp(-(precharge - MISS_START) / TAU_MISS)), VDD)
    return np.where(time < precharge, fallen, np.where(time < precharge + 0.6 * NS, restored, VDD))


def reference_sense(time):
    """Sense input: VM in the first precharge, pulled down by the full miss, then settling back to VM
    from below with TAU_AZ once AZ closes, kicked up after AZ opens."""
    az_close = (FALLS["az"] - 10.0) * NS
    first = VM + 0.17 * smooth(time, 1.44 * NS, 0.1 * NS) - (0.17 + SETTLE_FROM) * smooth(time, MISS_START, 1.6 * NS)
    settling = VM - SETTLE_FROM * np.exp(-np.clip(time - az_close, 0.0, None) / TAU_AZ)
    sense = np.where(time < az_close, first, settling)
    return sense + 0.17 * smooth(time, EDGES["kick"] * NS, 0.1 * NS)


def probe(path, droop, missed, end=17.5 * NS, edges=EDGES):
    """One bisection probe as benches/model/threshold.sp writes it: the bench step of `droop` at 13 ns,
    the latch's result, and the dip that follows the latch's closing."""
    time = np.arange(0, end + STEP / 2, STEP)
    ml = full_miss_line(time) + LIFT * smooth(time, 11.50 * NS, 0.2 * NS)
    ml -= droop * smooth(time, model.STEP_S, 0.1 * NS)
    ml -= LATE_DIP * smooth(time, 16.40 * NS, 0.05 * NS)
    match = VDD - ramp(time, 4.0 * NS, 0.1 * NS, 0, VDD) + ramp(time, 11.9 * NS, 0.1 * NS, 0, VDD)
    if missed:
        match -= ramp(time, 14.0 * NS, 0.1 * NS, 0, VDD)
    columns = {"vdd": np.full_like(time, VDD), "ml": ml, "match": match, "sense": reference_sense(time)}
    columns.update(phase_lines(time, edges))
    return write_wave(path, time, columns)


def supply_step(path, end=17.5 * NS):
    """No bench step; the supply rises by 0.1 V at 14 ns with the line floating and leaking."""
    time = np.arange(0, end + STEP / 2, STEP)
    rise = smooth(time, 14.0 * NS, 0.5 * NS)
    floating = np.clip(time - EDGES["pre_end"] * NS, 0.0, None)
    ml = full_miss_line(time) + LIFT * smooth(time, 11.50 * NS, 0.2 * NS) - LEAK * floating
    ml += ML_PER_VOLT * model.SUPPLY_STEP_V * rise
    columns = {"vdd": VDD + model.SUPPLY_STEP_V * rise, "ml": ml, "match": np.full_like(time, VDD),
               "sense": reference_sense(time)}
    return write_wave(path, time, columns)


def held(path, end=37.0 * NS, plate_at=EDGES["kick"], injection_at=11.30):
    """The charge deck's run: the sense input held at VM, the branch charge of the hold source built from
    the known capacitances, and its current written as ngspice's vhold#branch. The injection's charge
    comes over 0.1 ns from injection_at (ns)."""
    time = np.arange(0, end + STEP / 2, STEP)
    step = model.SUPPLY_STEP_V
    (rise, fall), (down, up) = model.SUPPLY_STEP_S, model.RAMP_S
    top, low = VM + model.RAMP_ABOVE_V, VM - model.RAMP_BELOW_V

    # plate: a first-cycle pulse, then the kick, which stays up while the latch stays open
    plate_edges = [(1.46 * NS, 1), (6.38 * NS, -1), (plate_at * NS, 1)]
    plate = sum(sign * VDD * smooth(time, at, 0.16 * NS) for at, sign in plate_edges)
    plate_rate = sum(sign * VDD * smooth_rate(time, at, 0.16 * NS) for at, sign in plate_edges)
    supply = step * (smooth(time, rise, 0.5 * NS) - smooth(time, fall, 0.5 * NS))
    supply_rate = step * (smooth_rate(time, rise, 0.5 * NS) - smooth_rate(time, fall, 0.5 * NS))
    ml_step = -model.ML_STEP_V * smooth(time, model.ML_STEP_S, 0.2 * NS)
    ml_back = model.ML_STEP_V * smooth(time, model.ML_STEP_S + 1.5 * NS, 0.2 * NS)

    # sense: held at VM, then up to the ramp's top and linearly down to its bottom
    ramp_rate = (low - top) / (up - down)
    sense = VM + model.RAMP_ABOVE_V * smooth(time, down - 0.5 * NS, 0.5 * NS)
    sense = np.where(time > down, top + ramp_rate * np.clip(time - down, 0.0, up - down), sense)
    sense_rate = model.RAMP_ABOVE_V * smooth_rate(time, down - 0.5 * NS, 0.5 * NS)
    sense_rate = np.where((time > down) & (time < up), ramp_rate, sense_rate)

    # charge into the held input: positive as the plate pushes it in, negative as the source lifts the input
    current = (CK * plate_rate
               + Q_INJECTION * smooth_rate(time, injection_at * NS, 0.1 * NS)
               + Q_EDGES * smooth_rate(time, 12.0 * NS, 0.1 * NS)
               - model.ML_STEP_V * CC_DOWN * smooth_rate(time, model.ML_STEP_S, 0.2 * NS)
               + model.ML_STEP_V * CC_UP * smooth_rate(time, model.ML_STEP_S + 1.5 * NS, 0.2 * NS)
               + step * PLATE_RISE * smooth_rate(time, rise, 0.5 * NS)
               - step * PLATE_FALL * smooth_rate(time, fall, 0.5 * NS)
               - C_IN * sense_rate)
    columns = {"vdd": VDD + supply, "ml": VDD + ml_step + ml_back, "match": np.full_like(time, VDD),
               "sense": sense, "plate": plate + supply, "charge_current": current}
    columns.update({name: line for name, line in phase_lines(time).items() if name != "sl_en"})
    return write_wave(path, time, columns)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model_waves")


@pytest.fixture(scope="module")
def reference(folder):
    return read_wrdata(probe(folder / "reference", 0.24, False))


@pytest.fixture(scope="module")
def times(reference):
    return model.timing(reference)


@pytest.fixture(scope="module")
def held_wave(folder):
    return read_wrdata(held(folder / "held"))


@pytest.fixture(scope="module")
def supply_wave(folder):
    return read_wrdata(supply_step(folder / "supply_step"))


# charge

def test_charge_of_known_currents():
    time = np.linspace(0, 4 * NS, 4001)
    # 2 uA for 1 ns, then -1 uA for 2 ns: +2 fC, then back to 0
    current = np.where(time < 1 * NS, 2e-6, np.where(time < 3 * NS, -1e-6, 0.0))
    cumulative = model.charge(time, current)
    assert cumulative[0] == 0.0
    assert model.charge_between(time, cumulative, 0.0, 0.999 * NS) == pytest.approx(1.998e-15, rel=1e-3, abs=0)
    assert model.charge_between(time, cumulative, 1.001 * NS, 2.999 * NS) == pytest.approx(-1.998e-15, rel=1e-3, abs=0)
    assert model.charge_between(time, cumulative, 3.5 * NS, 3.9 * NS) == pytest.approx(0.0, abs=1e-21)
    # a half sine of 1 uA over 1 ns: 2 / pi fC
    sine = np.where(time < 1 * NS, 1e-6 * np.sin(np.pi * time / NS), 0.0)
    assert model.charge_between(time, model.charge(time, sine), 0.0, 1 * NS) == pytest.approx(2 / np.pi * FF, rel=1e-5, abs=0)


def test_charge_between_refuses_times_outside_the_run():
    time = np.linspace(0, 4 * NS, 401)
    cumulative = model.charge(time, np.ones_like(time))
    with pytest.raises(WaveformError, match="outside the waveform"):
        model.charge_between(time, cumulative, 1 * NS, 5 * NS)


# edge times

def test_timing_reads_the_probe_cycle(times):
    expected = dict(EDGES, az_close=FALLS["az"] - 10.0, lat_close=FALLS["lat"],
                    kick_start=EDGES["kick"] - 0.4 * PHASE_EDGE, pre_start=EDGES["pre_end"] - 0.4 * PHASE_EDGE)
    assert set(times) == set(expected)
    for name, value in expected.items():
        assert times[name] == pytest.approx(value * NS, abs=1e-12), name


def test_timing_reads_edges_out_of_order(folder):
    time = np.arange(0, 17.5 * NS, STEP)
    lines = phase_lines(time)
    # precharge ending before the kick
    lines["pre_n"] = phase_line(time, 11.43, FALLS["pre_n"])
    wave = read_wrdata(write_wave(folder / "out_of_order", time, dict(lines, vdd=np.full_like(time, VDD))))
    times = model.timing(wave)
    assert times["pre_end"] == pytest.approx(11.43 * NS, abs=1e-12)
    assert model.edge_order(times) == (("az_open", "pre_end", "kick", "sl_en", "lat_open", "lat_close"), False)


def test_timing_refuses_a_step_outside_the_latch_window(folder):
    time = np.arange(0, 17.5 * NS, STEP)
    lines = phase_lines(time)
    # the latch closing before the bench step at 13 ns
    lines["lat"] = phase_line(time, EDGES["lat_open"], 12.9)
    wave = read_wrdata(write_wave(folder / "early_close", time, dict(lines, vdd=np.full_like(time, VDD))))
    with pytest.raises(ModelError, match="bench step"):
        model.timing(wave)


# floating reference probe

def test_reference_terms(reference, times):
    base = model.reference_terms(reference, times)
    az_close = (FALLS["az"] - 10.0) * NS
    residual = -SETTLE_FROM * math.exp(-(EDGES["az_open"] * NS - 0.15 * NS - az_close) / TAU_AZ)
    shortest = -SETTLE_FROM * math.exp(-(model.SHORTEST_P_S - 0.15 * NS) / TAU_AZ)
    assert base["vm"] == pytest.approx(VM, rel=1e-6, abs=0)
    assert base["residual_v"] == pytest.approx(residual, rel=0.01, abs=0)
    assert base["residual_shortest_v"] == pytest.approx(shortest, rel=0.01, abs=0)
    assert base["residual_v"] < 0 and base["residual_shortest_v"] < 0
    # the line starts its droop 12 mV below where it stood as AZ opened
    assert base["lift"] == pytest.approx(LIFT, rel=0.01, abs=0)
    assert base["lift"] < 0


def test_settling_time_constant(reference, times):
    assert model.settling(reference, times, VM) == pytest.approx(TAU_AZ, rel=0.01, abs=0)


def test_settling_refuses_an_input_that_does_not_settle(reference, times):
    # measured about a level 20 mV off, the error never falls through 1 mV
    with pytest.raises(ModelError, match="does not settle"):
        model.settling(reference, times, VM + 0.02)


def test_droop_rate_over_the_threshold(reference):
    for threshold in (0.25, 0.5):
        expected = threshold / (TAU_MISS * math.log((VDD - 0.02) / (VDD - 0.02 - threshold)))
        assert model.droop_rate(reference, threshold) == pytest.approx(expected, rel=0.01, abs=0)


# supply step on the floating line

def test_supply_line_and_leak(supply_wave, times):
    assert model.supply_line(supply_wave) == pytest.approx(ML_PER_VOLT, rel=0.01, abs=0)
    assert model.leak_rate(supply_wave, times) == pytest.approx(LEAK, rel=0.01, abs=0)
    assert model.leak_rate(supply_wave, times) > 0


# held input

def test_held_terms(held_wave, times):
    terms = model.held_terms(held_wave, times, VM, V_DECISION)
    # the kick's window ends as the plate reaches 98 % of the supply; the last 2 % falls to the edges
    assert terms["ck"] == pytest.approx(0.98 * CK, rel=0.01, abs=0)
    assert terms["q_kick"] == pytest.approx(0.98 * CK * VDD, rel=0.01, abs=0)
    assert terms["q_injection"] == pytest.approx(Q_INJECTION, rel=0.01, abs=0)
    assert terms["q_edges"] == pytest.approx(Q_EDGES + 0.02 * CK * VDD, rel=0.01, abs=0)
    # Cc is the mean of the step down and back: 35 and 37 fF
    assert terms["cc"] == pytest.approx((CC_DOWN + CC_UP) / 2, rel=0.01, abs=0)
    assert terms["c_in"] == pytest.approx(C_IN, rel=0.01, abs=0)
    # mean of the supply's rise and fall, both pushing charge into the input as the supply rises
    assert terms["plate_per_volt"] == pytest.approx((PLATE_RISE + PLATE_FALL) / 2, rel=0.01, abs=0)
    assert terms["q_decision"] == pytest.approx(C_IN * (VM - V_DECISION), rel=0.01, abs=0)
    assert min(terms["ck"], terms["cc"], terms["c_in"], terms["plate_per_volt"], terms["q_decision"]) > 0
    assert terms["q_injection"] < 0


def test_held_terms_split_a_late_plate_by_time(folder, times, held_wave):
    # the plate rises 1.1 ns after the latch opens: its whole charge still lands in the kick's window,
    # which now ends after the latch's 1 ns, and the edges take the rest
    wave = read_wrdata(held(folder / "late_plate", plate_at=EDGES["lat_open"] + 1.1))
    late = model.held_terms(wave, times, VM, V_DECISION)
    designed = model.held_terms(held_wave, times, VM, V_DECISION)
    assert late["ck"] == pytest.approx(0.98 * CK + Q_EDGES / VDD, rel=0.01, abs=0)
    assert late["q_injection"] == pytest.approx(Q_INJECTION, rel=0.01, abs=0)
    assert late["q_edges"] == pytest.approx(0.02 * CK * VDD, rel=0.02, abs=0)
    assert late["q_injection"] + late["q_kick"] + late["q_edges"] == pytest.approx(
        designed["q_injection"] + designed["q_kick"] + designed["q_edges"], rel=1e-3, abs=0)


def test_held_terms_after_a_late_auto_zero(folder):
    # AZ opens after the kick and after precharge ends; its injection comes with it, inside the kick's
    # window, so the kick takes it and the sum of the terms is unchanged
    edges = dict(EDGES, az_open=11.60)
    times = model.timing(read_wrdata(probe(folder / "late_az_reference", 0.24, False, edges=edges)))
    terms = model.held_terms(read_wrdata(held(folder / "late_az_held", injection_at=11.50)), times, VM, V_DECISION)
    assert terms["q_kick"] == pytest.approx(0.98 * CK * VDD + Q_INJECTION, rel=0.01, abs=0)
    assert terms["q_injection"] == pytest.approx(0.0, abs=1e-19)
    assert terms["q_edges"] == pytest.approx(Q_EDGES + 0.02 * CK * VDD, rel=0.01, abs=0)


def test_held_terms_refuse_a_decision_level_off_the_ramp(held_wave, times):
    with pytest.raises(ModelError, match="outside the ramp"):
        model.held_terms(held_wave, times, VM, VM - model.RAMP_BELOW_V - 0.01)


# truncated runs

def test_truncated_runs_fail(folder, times):
    # a run that stopped early: the reference before the latch closed, the supply step before its
    # settling, the held input before the end of its ramp
    short_reference = read_wrdata(probe(folder / "short_reference", 0.24, False, end=15.0 * NS))
    with pytest.raises(WaveformError):
        model.timing(short_reference)
    with pytest.raises(WaveformError):
        model.supply_line(read_wrdata(supply_step(folder / "short_supply", end=15.0 * NS)))
    with pytest.raises(WaveformError):
        model.held_terms(read_wrdata(held(folder / "short_held", end=30.0 * NS)), times, VM, V_DECISION)
    with pytest.raises(WaveformError):
        model.droop_rate(read_wrdata(probe(folder / "short_miss", 0.24, False, end=2.95 * NS)), 0.25)


# decision probes at the latch's closing

def close_wave(path, level, missed):
    time = np.arange(0, 17.5 * NS, 10e-12)
    sense = np.full_like(time, level) + 0.1 * (time > model.CLOSE_RELEASE_S)
    match = np.full_like(time, VDD) - (ramp(time, 16.5 * NS, 0.1 * NS, 0, VDD) if missed else 0)
    return read_wrdata(write_wave(path, time, {"vdd": np.full_like(time, VDD), "match": match, "sense": sense}))


def test_close_probe(folder):
    assert model.close_probe(close_wave(folder / "close_miss", 0.841, True)) == (pytest.approx(0.841), True)
    assert model.close_probe(close_wave(folder / "close_hit", 0.843, False)) == (pytest.approx(0.843), False)


@pytest.mark.parametrize("results", [
    [(0.830, True), (0.850, False), (0.8405, True), (0.8425, False)],
    [(0.8425, False), (0.8405, True), (0.850, False), (0.830, True)],
])
def test_close_level_in_either_order(results):
    # between the highest level that missed and the lowest that held a match
    assert model.close_level(results, 0.83, 0.85) == pytest.approx(0.8415)


def test_close_level_refuses_a_one_sided_or_crossed_result():
    with pytest.raises(ModelError, match="did not both miss and hit"):
        model.close_level([(0.83, True), (0.85, True)], 0.83, 0.85)
    with pytest.raises(ModelError, match="did not both miss and hit"):
        model.close_level([(0.83, False), (0.85, False)], 0.83, 0.85)
    with pytest.raises(ModelError, match="missed while"):
        model.close_level([(0.83, False), (0.85, True)], 0.83, 0.85)


# the whole fit, on typed-in runs

# the last bracket 0.4 mV wide about 250 mV, under the 1 mV that a closed bracket may be
HITS = np.linspace(0.200, 0.2498, 4)
MISSES = np.linspace(0.2502, 0.300, model.PROBES - 4)
PLATE_PER_VOLT = (PLATE_RISE + PLATE_FALL) / 2


def run_fit(folder, held_wave, probes, edges=EDGES):
    """model.main(["fit"]) on typed-in runs: probes are (droop, latched a miss) in the order they ran.
    Returns the exit code, the printed lines and the written model.json."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ml_slice4.spice"
    netlist.write_text(".subckt ml_slice4 ml0 ml1 vss\nx1 ml1 vss sense_amp\n.ends\n")
    header = folder / "header.spice"
    header.write_text("* corner header\n")

    def run_deck(where, name, text, done):
        assert name == "threshold" and f"while probe lt {model.PROBES}" in text
        for index, (droop, missed) in enumerate(probes):
            probe(where / f"probe_{index}", droop, missed, edges=edges)
        supply_step(where / "supply_step")
        return done

    spectrum = np.logspace(6, 11, 201)
    printed = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(printed):
        patch.setattr(model, "run_deck", run_deck)
        patch.setattr(model, "run_decision", lambda *args: (V_STATIC, TRIP_SHIFT))
        patch.setattr(model, "run_close", lambda *args: V_DECISION)
        patch.setattr(model, "run_charge", lambda *args: held_wave)
        patch.setattr(model, "run_noise", lambda *args: (spectrum, np.full_like(spectrum, 1e-9),
                                                         np.full_like(spectrum, 1e-10)))
        code = model.main(["fit", "--folder", str(folder), "--header", str(header), "--netlist", str(netlist),
                           "--corner", "tt", "--vdd", str(VDD), "--temp", "27"])
    params = json.loads((folder / "model.json").read_text()) if (folder / "model.json").is_file() else None
    return code, printed.getvalue().splitlines(), params


def printed_figures(lines):
    """{name: value} of the printed 'name = number' lines; every other line must be a sentence."""
    values = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in values
            values[name] = float(value)
        else:
            assert ":" in line and "=" not in line, line
    return values


DESIGNED_PROBES = [(droop, droop > 0.25) for droop in [HITS[0], MISSES[-1]] + list(HITS[1:]) + list(MISSES[:-1])]


@pytest.fixture(scope="module")
def fitted_run(tmp_path_factory, held_wave):
    return run_fit(tmp_path_factory.mktemp("fit"), held_wave, DESIGNED_PROBES)


@pytest.fixture(scope="module")
def fitted(fitted_run):
    code, _, params = fitted_run
    assert code == 0
    return params


def test_fit_prints_the_order_the_model_and_then_the_transistors(fitted_run):
    code, lines, _ = fitted_run
    assert code == 0
    assert lines[0] == "edges in the design's order: az_open kick pre_end sl_en lat_open lat_close"
    names = [line.split(" = ")[0] for line in lines[1:]]
    assert names.index("threshold_mv") < names.index("transistors_mv") < names.index("threshold_error_pct")
    assert names.index("fit_s") < names.index("transistors_mv")


def test_fit_compares_with_the_middle_of_the_last_bracket(fitted):
    # the droop is read until the latch closes: the hit at 249.8 mV and the miss at 250.2 mV
    assert fitted["transistors_hit_v"] == pytest.approx(0.2498, rel=1e-4, abs=0)
    assert fitted["transistors_miss_v"] == pytest.approx(0.2502, rel=1e-4, abs=0)
    assert fitted["transistors_v"] == pytest.approx(0.250, rel=1e-4, abs=0)
    assert fitted["transistors_bracket_v"] == pytest.approx(0.0004, rel=1e-3, abs=0)
    # read until the sample, every probe holds the 14 mV dip after the latch closed
    assert fitted["transistors_to_sample_v"] == pytest.approx(0.250 + LATE_DIP, rel=1e-3, abs=0)


def test_fit_terms(fitted):
    cc, ck = (CC_DOWN + CC_UP) / 2, 0.98 * CK
    residual = -SETTLE_FROM * math.exp(-(EDGES["az_open"] * NS - 0.15 * NS - (FALLS["az"] - 10.0) * NS) / TAU_AZ)
    expected = {
        "kick": VDD * ck / cc,
        "lift": LIFT,
        "injection": Q_INJECTION / cc,
        "edges": (Q_EDGES + 0.02 * CK * VDD) / cc,
        "residual": residual * C_IN / cc,
        "decision": C_IN * (VM - V_DECISION) / cc,
    }
    for name, value in expected.items():
        assert fitted["terms_v"][name] == pytest.approx(value, rel=0.01, abs=0), name
    assert fitted["threshold_v"] == pytest.approx(sum(expected.values()), rel=0.01, abs=0)
    assert fitted["cc_f"] == pytest.approx(cc, rel=0.01, abs=0)
    assert fitted["vk_v"] == pytest.approx(VDD * ck / C_IN, rel=0.01, abs=0)
    assert fitted["tau_az_s"] == pytest.approx(TAU_AZ, rel=0.01, abs=0)
    assert fitted["ml_per_volt"] == pytest.approx(ML_PER_VOLT, rel=0.01, abs=0)
    assert fitted["leak_rate_v_per_s"] == pytest.approx(LEAK, rel=0.01, abs=0)


def test_fit_supply_coupling(fitted):
    # (10 fC/V - 0.368 * 51 fF) / 36 fF + 0.196: a rising supply lowers the threshold by 47.6 mV/V
    expected = (PLATE_PER_VOLT - TRIP_SHIFT * C_IN) / ((CC_DOWN + CC_UP) / 2) + ML_PER_VOLT
    assert fitted["plate_per_volt_c"] == pytest.approx(PLATE_PER_VOLT, rel=0.01, abs=0)
    assert fitted["supply_per_volt"] == pytest.approx(expected, rel=0.01, abs=0)
    assert expected == pytest.approx(-0.04756, rel=1e-3, abs=0)


def test_fit_droop_rate_at_its_own_threshold(fitted):
    threshold = fitted["threshold_v"]
    expected = threshold / (TAU_MISS * math.log((VDD - 0.02) / (VDD - 0.02 - threshold)))
    assert fitted["droop_rate_16_v_per_s"] == pytest.approx(expected, rel=0.01, abs=0)


def figure_values(params):
    values = {}
    for line in model.figures(params) + model.transistor_figures(params):
        name, value = line.split(" = ")
        assert name not in values
        values[name] = float(value)
    return values


def test_figures(fitted):
    values = figure_values(fitted)
    cc = (CC_DOWN + CC_UP) / 2
    assert values["transistors_mv"] == pytest.approx(250.0, abs=0.01)
    assert values["transistors_miss_mv"] == pytest.approx(250.2, abs=0.01)
    assert values["transistors_hit_mv"] == pytest.approx(249.8, abs=0.01)
    assert values["transistors_bracket_mv"] == pytest.approx(0.4, abs=0.001)
    assert values["threshold_mv"] == pytest.approx(fitted["threshold_v"] * 1e3, abs=0.01)
    assert values["threshold_error_pct"] == pytest.approx(
        abs(fitted["threshold_v"] - 0.250) / 0.250 * 100, abs=0.01)
    assert values["lift_mv"] == pytest.approx(LIFT * 1e3, rel=0.01, abs=0)
    assert values["cc_ff"] == pytest.approx(cc / FF, rel=0.01, abs=0)
    assert values["ck_ff"] == pytest.approx(0.98 * CK / FF, rel=0.01, abs=0)
    assert values["c_in_ff"] == pytest.approx(C_IN / FF, rel=0.01, abs=0)
    assert values["plate_coupling_mv_per_v"] == pytest.approx(PLATE_PER_VOLT / C_IN * 1e3, rel=0.01, abs=0)
    assert values["plate_coupling_mv_per_v"] > 0
    assert values["ml_coupling_mv_per_v"] == pytest.approx(ML_PER_VOLT * 1e3, rel=0.01, abs=0)
    assert values["supply_threshold_mv_per_v"] == pytest.approx(-47.56, rel=0.01, abs=0)
    assert values["decision_offset_mv"] == pytest.approx((V_DECISION - VM) * 1e3, abs=0.01)
    assert values["latch_offset_mv"] == pytest.approx((V_DECISION - V_STATIC) * 1e3, abs=0.01)
    assert values["tau_az_ps"] == pytest.approx(TAU_AZ * 1e12, rel=0.01, abs=0)
    assert values["trip_shift_mv_per_v"] == pytest.approx(TRIP_SHIFT * 1e3, abs=0.1)


def test_figures_by_hand():
    # every figure from a parameter set worked by hand
    params = {
        "threshold_v": 0.2475, "transistors_v": 0.250, "transistors_miss_v": 0.2505, "transistors_hit_v": 0.2495,
        "transistors_bracket_v": 0.0010, "transistors_to_sample_v": 0.256, "threshold_error_pct": 1.0,
        "terms_v": {"kick": 0.2520, "lift": -0.0060, "injection": -0.0070, "edges": 0.0080, "residual": 0.0005,
                    "decision": 0.0000},
        "vk_v": 0.1765, "cc_f": 35.9e-15, "ck_f": 5.04e-15, "c_in_f": 51.4e-15, "residual_shortest_v": 2.2e-5,
        "v_decision_v": 0.8475, "vm_v": 0.8500, "v_static_v": 0.8490, "tau_az_s": 315e-12,
        "trip_shift_per_volt": 0.368, "plate_per_volt_c": 10.28e-15, "ml_per_volt": 0.196,
        "supply_per_volt": -0.055, "noise_v": 0.78e-3, "noise_band_v": 0.70e-3, "noise_sampling_v": 0.34e-3,
        "noise_band_hz": [1.02e8, 1e11], "seconds": 92.0,
    }
    values = figure_values(params)
    assert values == {
        "threshold_mv": 247.50, "transistors_mv": 250.00, "transistors_miss_mv": 250.50,
        "transistors_hit_mv": 249.50, "transistors_bracket_mv": 1.000, "transistors_to_sample_mv": 256.00,
        "threshold_error_pct": 1.00,
        "kick_mv": 252.00, "lift_mv": -6.00, "injection_mv": -7.00, "edges_mv": 8.00, "residual_mv": 0.50,
        "decision_mv": 0.00, "vk_mv": 176.5, "cc_ff": 35.90, "ck_ff": 5.040, "c_in_ff": 51.40,
        "residual_shortest_mv": 0.0220, "decision_offset_mv": -2.50, "latch_offset_mv": -1.50,
        "tau_az_ps": 315.0, "trip_shift_mv_per_v": 368.0, "plate_coupling_mv_per_v": 200.0,
        "ml_coupling_mv_per_v": 196.0, "supply_threshold_mv_per_v": -55.0, "noise_rms_mv": 0.780,
        "noise_band_rms_mv": 0.700, "noise_sampling_rms_mv": 0.340, "noise_band_low_mhz": 102.0,
        "noise_band_high_ghz": 100.0, "fit_s": 92.0,
    }


# the whole fit where the transistors or the edge train are not as designed

def test_fit_with_crossed_probes_prints_the_threshold_but_no_agreement(tmp_path, held_wave, fitted):
    # probe 3 held a match at 245 mV while probe 1 latched a miss at 243 mV
    probes = [(0.250, True), (0.243, True), (0.230, False), (0.245, False), (0.260, True)]
    probes += [(0.300, True)] * (model.PROBES - len(probes))
    code, lines, params = run_fit(tmp_path, held_wave, probes)
    assert code == 0
    values = printed_figures(lines)
    assert values["threshold_mv"] == pytest.approx(fitted["threshold_v"] * 1e3, abs=0.01)
    assert "threshold_error_pct" not in values and "transistors_mv" not in values
    assert values["transistors_miss_mv"] == pytest.approx(243.0, abs=0.01)
    assert values["transistors_hit_mv"] == pytest.approx(245.0, abs=0.01)
    assert ("transistors: the probes latched out of order: probe 3 held a match at a droop of 245.00 mV while "
            "probe 1 latched a miss at 243.00 mV, so threshold_error_pct has no value") in lines
    assert params["threshold_error_pct"] is None


def test_fit_beyond_the_probe_range_prints_the_range_end(tmp_path, held_wave, fitted):
    # every probe latched a miss, the smallest at 100 mV: the threshold lies below it
    probes = [(0.100 + 0.01 * index, True) for index in range(model.PROBES)]
    code, lines, params = run_fit(tmp_path, held_wave, probes)
    assert code == 0
    values = printed_figures(lines)
    model_mv = fitted["threshold_v"] * 1e3
    assert values["threshold_mv"] == pytest.approx(model_mv, abs=0.01)
    assert values["transistors_miss_mv"] == pytest.approx(100.0, abs=0.01)
    assert "transistors_hit_mv" not in values and "transistors_mv" not in values
    # the error against the range's end, the least it can be
    least = (model_mv - 100.0) / 100.0 * 100
    assert least > 100
    assert values["threshold_error_pct"] == pytest.approx(least, abs=0.01)
    assert params["threshold_error_is_bound"]
    assert ("transistors: every probe latched a miss: the threshold lies below the probe range, whose smallest "
            "droop is 100.00 mV (probe 0), so threshold_error_pct is the model's error against that end, the "
            "least its error can be") in lines


def fit_with_late_auto_zero(tmp_path, folder, name, az_open_ns, order):
    """The whole fit with AZ opening at az_open_ns and its injection 0.1 ns before; the order line must
    name the edges as given. Returns the printed figures and the fit's parameters."""
    edges = dict(EDGES, az_open=az_open_ns)
    held_late = read_wrdata(held(folder / name, injection_at=az_open_ns - 0.10))
    code, lines, params = run_fit(tmp_path, held_late, DESIGNED_PROBES, edges=edges)
    assert code == 0
    assert lines[0] == (f"edges out of the design's order: {order} "
                        "(designed: az_open kick pre_end sl_en lat_open lat_close)")
    return printed_figures(lines), params


def test_fit_with_the_edges_out_of_order_prints_both_figures(tmp_path, folder, fitted):
    # AZ opens 0.14 ns after the kick and after precharge ends, its injection with it; the kick's window
    # takes the injection, so the terms' sum, and the threshold, are as in the designed order but for
    # the residual, read 0.2 ns later
    values, params = fit_with_late_auto_zero(tmp_path, folder, "late_az_fit_held", 11.60,
                                             "kick pre_end az_open sl_en lat_open lat_close")
    cc = (CC_DOWN + CC_UP) / 2
    az_close = (FALLS["az"] - 10.0) * NS
    residual = -SETTLE_FROM * math.exp(-(11.60 * NS - 0.15 * NS - az_close) / TAU_AZ) * C_IN / cc
    designed_residual = fitted["terms_v"]["residual"]
    assert values["threshold_mv"] == pytest.approx((fitted["threshold_v"] - designed_residual + residual) * 1e3,
                                                   abs=0.01)
    assert values["injection_mv"] == pytest.approx(0.0, abs=0.01)
    assert values["kick_mv"] == pytest.approx((0.98 * CK * VDD + Q_INJECTION) / cc * 1e3, rel=0.01, abs=0)
    assert values["transistors_mv"] == pytest.approx(250.0, abs=0.01)
    assert values["threshold_error_pct"] == pytest.approx(abs(values["threshold_mv"] - 250.0) / 2.5, abs=0.01)
    assert params["edge_order"] == ["kick", "pre_end", "az_open", "sl_en", "lat_open", "lat_close"]


def test_fit_with_auto_zero_open_after_the_plate_settles(tmp_path, folder, fitted):
    # AZ opens 0.34 ns after the kick, after every other opening edge and after the plate settles: its
    # residual, read as AZ opens, holds the kick, which the kick term holds as well, so the model reads
    # one kick high. The typed-in transistors keep their 250 mV, and the error is printed, large.
    values, params = fit_with_late_auto_zero(tmp_path, folder, "later_az_fit_held", 11.80,
                                             "kick pre_end sl_en lat_open az_open lat_close")
    cc = (CC_DOWN + CC_UP) / 2
    az_close = (FALLS["az"] - 10.0) * NS
    residual = (0.17 - SETTLE_FROM * math.exp(-(11.80 * NS - 0.15 * NS - az_close) / TAU_AZ)) * C_IN / cc
    assert values["residual_mv"] == pytest.approx(residual * 1e3, rel=0.01, abs=0)
    assert values["residual_mv"] > 200
    # the line's lift is read from AZ's opening too, by then mostly done
    lift = LIFT * (1 - float(smooth(np.array([11.65 * NS]), 11.50 * NS, 0.2 * NS)[0]))
    assert values["lift_mv"] == pytest.approx(lift * 1e3, abs=0.05)
    # injection, kick and edges hold the same charge in all, split by time
    designed = fitted["terms_v"]
    assert values["threshold_mv"] == pytest.approx(
        (fitted["threshold_v"] - designed["residual"] + residual - designed["lift"] + lift) * 1e3, abs=0.05)
    assert values["transistors_mv"] == pytest.approx(250.0, abs=0.01)
    assert values["threshold_error_pct"] == pytest.approx(abs(values["threshold_mv"] - 250.0) / 2.5, abs=0.01)
    assert values["threshold_error_pct"] > 80
    assert params["times_s"]["az_open"] == pytest.approx(11.80 * NS, abs=1e-12)


def test_droop_rate_from_the_level_before_the_full_miss(folder):
    # the line sits 25 mV below vdd before the search lines rise, as when the kick leaves it low;
    # the rate is read from 20 mV below that level
    time = np.arange(0, 8.0 * NS, STEP)
    low = VDD - 0.025
    ml = np.where(time < MISS_START, low, low * np.exp(-np.clip(time - MISS_START, 0.0, None) / TAU_MISS))
    columns = {"vdd": np.full_like(time, VDD), "ml": ml}
    wave = read_wrdata(write_wave(folder / "low_before_miss", time, columns))
    expected = 0.25 / (TAU_MISS * math.log((low - 0.02) / (low - 0.02 - 0.25)))
    assert model.droop_rate(wave, 0.25) == pytest.approx(expected, rel=0.01, abs=0)
